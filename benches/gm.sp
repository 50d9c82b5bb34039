Healm Gm from two DC levels after READY
.include harness.sp
.include levels.sp
.end
