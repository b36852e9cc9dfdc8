flow test input edge of an inverter into a grounded load
* ------------------------------------------------------------------------------
* edge_tran.sp    one ramp, delay and slew crossings of the output
* ------------------------------------------------------------------------------
{{models}}
.temp {{temp}}
.include {{netlist}}

vvdd vdd 0 {{vdd}}
va a 0 pwl(0 {{v0}} {{start}} {{v0}} {{end}} {{v1}})
cl y 0 {{load}}
xcell a 0 0 vdd vdd y {{cell}}

.option method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-18
.control
tran {{step}} {{stop}} 0 {{step}}
meas tran tin when v(a)={{in_level}} {{in_edge}}=1
meas tran tout when v(y)={{out_level}} {{out_edge}}=1
meas tran tlow when v(y)={{lower}} {{out_edge}}=1
meas tran thigh when v(y)={{upper}} {{out_edge}}=1
echo SDS_END
.endc
.end
