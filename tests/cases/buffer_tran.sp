measure test case, RC follower on a slow triangle
* ============================================================================
* buffer_tran.sp  RC follower on a slow triangle
* ============================================================================

* ---------------------------------------------------------------- input
* 100 mV jump at the start, then ramps of 10 V/ms
vinp inp 0 pwl(0 0.5 10n 0.6 90.01u 1.5 180.01u 0.6)

* ---------------------------------------------------------------- follower
* tau = 1 us, so the ramp error settles at 10 mV
e1 x   0 inp 0 1
r1 x   out 1k
c1 out 0   1n

.control
set num_threads=1
tran 10n 180u 0 100n
write buffer_tran.raw time v(out) v(inp)
.endc
.end
