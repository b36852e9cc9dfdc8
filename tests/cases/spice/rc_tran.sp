rc low-pass step response
* ------------------------------------------------------------------------------
* rc_tran.sp    healthy transient with a wrdata table
* ------------------------------------------------------------------------------
V1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
R1 in out {{resistance}}
C1 out 0 1p

.control
tran 10p 10n
wrdata rc_out.txt v(out)
meas tran tdelay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let vfinal = v(out)[length(v(out))-1]
print vfinal
echo SDS_END
.endc
.end
