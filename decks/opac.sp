* sds operating points and capacitances: {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.include {{netlist}}
vvdd vdd 0 {{vdd}}
{{#points}}
va{{k}} a{{k}} 0 dc {{vi}} ac 0
vy{{k}} y{{k}} 0 dc {{vo}} ac 0
{{instance}}
{{/points}}

.option reltol=1e-6 abstol=1e-15
.control
op
{{#print_groups}}
print{{#members}} i(vy{{k}}){{/members}}
{{/print_groups}}

{{#points}}
alter va{{k}} acmag=1
{{/points}}
ac lin 1 {{frequency_low}} {{frequency_low}}
wrdata ac_a_low.txt{{#points}} i(vy{{k}}) i(va{{k}}){{/points}}
ac lin 1 {{frequency_high}} {{frequency_high}}
wrdata ac_a_high.txt{{#points}} i(vy{{k}}) i(va{{k}}){{/points}}
{{#points}}
alter va{{k}} acmag=0
{{/points}}
{{#points}}
alter vy{{k}} acmag=1
{{/points}}
ac lin 1 {{frequency_low}} {{frequency_low}}
wrdata ac_y_low.txt{{#points}} i(vy{{k}}) i(va{{k}}){{/points}}
ac lin 1 {{frequency_high}} {{frequency_high}}
wrdata ac_y_high.txt{{#points}} i(vy{{k}}) i(va{{k}}){{/points}}
{{#points}}
alter vy{{k}} acmag=0
{{/points}}

echo SDS_END
.endc
.end
