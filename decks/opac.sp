* sds operating points and capacitances: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{copies}}
.option reltol=1e-6 abstol=1e-15
.control
op
{{op_prints}}
{{ac_runs}}
echo SDS_END
.endc
.end
