* sds ladder admittances: {{ladder}}
{{subcircuit}}
vnear_a near_a 0 dc 0 ac 1
xa near_a far_a {{ladder}}
vfar_a far_a 0 dc 0
vnear_b near_b 0 dc 0
xb near_b far_b {{ladder}}
vfar_b far_b 0 dc 0 ac 1
.control
set wr_singlescale
ac dec {{points_per_decade}} {{start}} {{stop}}
wrdata ladder_ac.txt i(vnear_a) i(vfar_a) i(vfar_b)
echo SDS_END
.endc
.end
