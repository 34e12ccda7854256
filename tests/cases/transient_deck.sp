Test deck of the transient runner
.include ../ip/raslo.sp
.include frame.sp
.param tmax=0.5u
.option trtol=3 chgtol=1e-14
* second: .option trtol=2
* tight: .option trtol=1 chgtol=1e-15
* tight: .param tmax=0.25u
.control
tran 0.1u 1u 0 $&tmax
.endc
.end
