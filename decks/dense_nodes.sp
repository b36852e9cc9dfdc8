* sds dense DC sweep, stack nodes forced: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
va0 a0 0 dc 0
vy0 y0 0 dc 0
{{#stack}}
{{source}} {{net}} 0 dc {{volts}}
{{/stack}}
{{instance}}

.option reltol=1e-6 abstol=1e-15
.control
dc va0 {{input_start}} {{input_stop}} {{input_step}} vy0 {{output_start}} {{output_stop}} {{output_step}}
wrdata dense.txt i(vy0){{#stack}} i({{source}}){{/stack}}
echo SDS_END
.endc
.end
