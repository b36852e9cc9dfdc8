* sds transistor transients: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{#copies}}
va{{k}} a{{k}} 0 pwl(0 {{v0}} {{start}} {{v0}} {{end}} {{v1}})
cl{{k}} y{{k}} 0 {{load}}
{{instance}}
{{/copies}}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
tran {{step}} {{stop}} 0 {{step}}
{{#copies}}
meas tran tin{{k}} when v(a{{k}})={{input_level}} {{input_edge}}=1
meas tran tout{{k}} when v(y{{k}})={{output_level}} {{output_edge}}=1
meas tran tlow{{k}} when v(y{{k}})={{slew_lower}} {{output_edge}}=1
meas tran thigh{{k}} when v(y{{k}})={{slew_upper}} {{output_edge}}=1
meas tran yend{{k}} find v(y{{k}}) at={{settle_at}}
{{/copies}}

echo SDS_END
.endc
.end
