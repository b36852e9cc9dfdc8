relay oscillator with no time constant
* ------------------------------------------------------------------------------
* hung.sp    transient that never finishes
* ------------------------------------------------------------------------------
* The current flips sign with v(out), so the step shrinks without end.
B1 0 out I = v(out) > 0 ? -1 : 1
C1 out 0 1f
.ic v(out)=0.1

.control
tran 1p 10n
echo SDS_END
.endc
.end
