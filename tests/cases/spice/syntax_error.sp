capacitor line with a stray parameter
* ------------------------------------------------------------------------------
* syntax_error.sp    deck that ngspice rejects
* ------------------------------------------------------------------------------
V1 in 0 1
R1 in out 1k
C1 out 0 1p 2p 3p

.control
op
echo SDS_END
.endc
.end
