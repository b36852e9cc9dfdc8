* sds inner-net charge ramps: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{#cases}}
{{#inner_moves}}
va{{k}} a{{k}} 0 dc {{input}}
vy{{k}} y{{k}} 0 dc {{output}}
vn{{k}} n{{k}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
{{/inner_moves}}
{{#input_moves}}
va{{k}} a{{k}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
vy{{k}} y{{k}} 0 dc {{output}}
vn{{k}} n{{k}} 0 dc {{inner}}
{{/input_moves}}
{{#output_moves}}
va{{k}} a{{k}} 0 dc {{input}}
vy{{k}} y{{k}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
vn{{k}} n{{k}} 0 dc {{inner}}
{{/output_moves}}
{{instance}}
{{/cases}}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
tran {{step}} {{stop}} 0 {{step}}
{{#cases}}
meas tran q{{k}} integ i(vn{{k}}) from={{start}} to={{integrate_to}}
{{/cases}}
{{#cases}}
{{#inner_moves}}
dc vn{{k}} {{from}} {{sweep_to}} {{sweep_step}}
{{/inner_moves}}
{{#input_moves}}
dc va{{k}} {{from}} {{sweep_to}} {{sweep_step}}
{{/input_moves}}
{{#output_moves}}
dc vy{{k}} {{from}} {{sweep_to}} {{sweep_step}}
{{/output_moves}}
wrdata inner{{k}}.txt i(vn{{k}})
{{/cases}}

echo SDS_END
.endc
.end
