* sds transistor transients: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{#paths}}
{{#output_moves}}
va{{k}} a{{k}} 0 dc {{held}}
vy{{k}} y{{k}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
{{/output_moves}}
{{#input_moves}}
va{{k}} a{{k}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
vy{{k}} y{{k}} 0 dc {{held}}
{{/input_moves}}
{{instance}}
{{/paths}}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
tran {{step}} {{stop}} 0 {{step}}
{{#paths}}
meas tran q{{k}} integ i(vy{{k}}) from={{start}} to={{integrate_to}}
{{/paths}}
{{#paths}}
{{#output_moves}}
dc vy{{k}} {{from}} {{sweep_to}} {{sweep_step}}
{{/output_moves}}
{{#input_moves}}
dc va{{k}} {{from}} {{sweep_to}} {{sweep_step}}
{{/input_moves}}
wrdata path{{k}}.txt i(vy{{k}})
{{/paths}}

echo SDS_END
.endc
.end
