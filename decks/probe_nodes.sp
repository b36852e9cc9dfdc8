* sds transistor transients watching the stage nodes: {{cell}} at {{corner}}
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
{{#watched}}
meas tran w{{m}}_high{{k}} max v({{node}})
meas tran w{{m}}_low{{k}} min v({{node}})
{{/watched}}
{{/copies}}

echo SDS_END
.endc
.end
