inverter output current at one operating point
* ------------------------------------------------------------------------------
* inv_op.sp    A low, Y held at mid-rail
* ------------------------------------------------------------------------------
{{models}}
.include {{netlist}}
.temp {{temp}}

X1 a 0 0 vdd vdd y {{cell}}
Vdd vdd 0 {{vdd}}
Va a 0 0
Vy y 0 {{vy}}

.control
op
let iy = i(Vy)
print iy
echo SDS_END
.endc
.end
