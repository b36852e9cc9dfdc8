* sds {{title}}: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{#copies}}
{{#nodes}}
{{#held}}
{{source}} {{net}} 0 dc {{volts}}
{{/held}}
{{#moving}}
{{source}} {{net}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
{{/moving}}
{{/nodes}}
{{instance}}
{{/copies}}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
tran {{step}} {{stop}} 0 {{step}}
{{#copies}}
{{#measured}}
meas tran {{measure}} integ i({{source}}) from={{start}} to={{integrate_to}}
{{/measured}}
{{/copies}}
{{#copies}}
dc {{swept}} {{from}} {{sweep_to}} {{sweep_step}}
wrdata {{table}}{{#measured}} i({{source}}){{/measured}}
{{/copies}}

echo SDS_END
.endc
.end
