measure test case, two-pole loop at three common-mode steps
* ============================================================================
* ac_steps.sp  two-pole VCCS loop at three common-mode steps
* ============================================================================

* ---------------------------------------------------------------- inputs
vcommon cm  0  dc 1.65
vinp    inp cm dc 0 ac 0.5
vinn    inn cm dc 0 ac 0.5 180

* ---------------------------------------------------------------- loop
* first pole 1/(2 pi 1meg 100p), second pole 1/(2 pi 100k 0.05p)
g1 0 x   inp inn 100u
r1 x 0   1meg
c1 x 0   100p
g2 0 out x   0   1m
r2 out 0 100k
c2 out 0 0.05p

.control
set num_threads=1

alter vcommon dc = 0.3
alter g1 gain = 100u
ac dec 20 1 10g
let vcm = 0.3
write ac_0.raw frequency v(out) v(inp) v(inn) vcm

alter vcommon dc = 1.65
alter g1 gain = 200u
ac dec 20 1 10g
let vcm = 1.65
write ac_1.raw frequency v(out) v(inp) v(inn) vcm

alter vcommon dc = 3.0
alter g1 gain = 150u
ac dec 20 1 10g
let vcm = 3.0
write ac_2.raw frequency v(out) v(inp) v(inn) vcm
.endc
.end
