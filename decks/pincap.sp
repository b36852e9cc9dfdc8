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
tran 1e-12 {{stop}} 0 2e-12
{{#copies}}
meas tran qin{{k}} integ i(va{{k}}) from=0 to={{stop}}
{{/copies}}

echo SDS_END
.endc
.end
