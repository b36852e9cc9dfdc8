operating point that reports nan
* ------------------------------------------------------------------------------
* prints_nan.sp    value line holding nan
* ------------------------------------------------------------------------------
V1 in 0 1
R1 in 0 1k

.control
op
echo x = nan
echo SDS_END
.endc
.end
