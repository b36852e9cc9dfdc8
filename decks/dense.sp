* sds dense DC sweep: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{copies}}
.option reltol=1e-6 abstol=1e-15
.control
dc {{sweep}}
wrdata dense.txt {{vectors}}
echo SDS_END
.endc
.end
