Healm wake-up: PD release to Gm within 2 % of its final value
.include harness.sp
.include wake_body.sp
.end
