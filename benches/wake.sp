Healm wake-up: PD release to Gm within 2 % of its final value
.include harness.sp
.param tmax_wake=2n
.include wake_body.sp
.end
