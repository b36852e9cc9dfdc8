transistor with a model nobody defines
* ------------------------------------------------------------------------------
* unknown_model.sp    deck that ngspice rejects for a missing model
* ------------------------------------------------------------------------------
V1 d 0 1
V2 g 0 1
M1 d g 0 0 nokit_nmos w=1u l=1u

.control
op
print i(V1)
echo SDS_END
.endc
.end
