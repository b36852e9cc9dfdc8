flow test operating point of an inverter, input and output forced
* ------------------------------------------------------------------------------
* operating_point.sp    one DC point, current into the output source
* ------------------------------------------------------------------------------
{{models}}
.temp {{temp}}
.include {{netlist}}

vvdd vdd 0 {{vdd}}
va a 0 dc {{vi}}
vy y 0 dc {{vo}}
xcell a 0 0 vdd vdd y {{cell}}

.option reltol=1e-6 abstol=1e-15
.control
op
print i(vy)
echo SDS_END
.endc
.end
