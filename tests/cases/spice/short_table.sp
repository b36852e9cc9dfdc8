rc transient that stops at 5 ns
* ------------------------------------------------------------------------------
* short_table.sp    table ending before the expected span
* ------------------------------------------------------------------------------
V1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p

.control
tran 10p 5n
wrdata out.txt v(out)
echo SDS_END
.endc
.end
