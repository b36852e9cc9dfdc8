* sds transistor transients: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{copies}}
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
echo SDS_END
.endc
.end
