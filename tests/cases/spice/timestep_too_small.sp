node without a solution after 1 ns
* ------------------------------------------------------------------------------
* timestep_too_small.sp    transient that ngspice aborts
* ------------------------------------------------------------------------------
* i(out) = v(out)^2 + v(drive) has no real root once drive turns positive
V1 drive 0 pwl(0 -1 1n -1 2n 1)
B1 out 0 I = v(out)*v(out) + v(drive)

.control
tran 10p 5n
wrdata out.txt v(out)
echo SDS_END
.endc
.end
