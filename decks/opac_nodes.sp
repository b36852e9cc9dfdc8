* sds operating points and capacitances, every stage node forced: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{#points}}
{{#sources}}
{{source}} {{net}} 0 dc {{volts}} ac 0
{{/sources}}
{{instance}}
{{/points}}

.option reltol=1e-6 abstol=1e-15
.control
op
{{#print_groups}}
print{{#members}} i({{source}}){{/members}}
{{/print_groups}}

{{#excitations}}
{{#switched}}
alter {{source}} acmag=1
{{/switched}}
ac lin 1 {{frequency_low}} {{frequency_low}}
wrdata ac_{{node}}_low.txt{{#measured}} i({{source}}){{/measured}}
ac lin 1 {{frequency_high}} {{frequency_high}}
wrdata ac_{{node}}_high.txt{{#measured}} i({{source}}){{/measured}}
{{#switched}}
alter {{source}} acmag=0
{{/switched}}
{{/excitations}}

echo SDS_END
.endc
.end
