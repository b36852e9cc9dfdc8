rc transient without the end marker
* ------------------------------------------------------------------------------
* no_end_marker.sp    healthy run that never echoes the marker
* ------------------------------------------------------------------------------
V1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p

.control
tran 10p 10n
wrdata out.txt v(out)
.endc
.end
