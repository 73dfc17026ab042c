datasheet test case, three equal poles at two gains
* ============================================================================
* datasheet_margin.sp  three-pole loop, known gain margin
* ============================================================================

* ---------------------------------------------------------------- inputs
vcommon cm  0  dc 1.65
vinp    inp cm dc 0 ac 0.5
vinn    inn cm dc 0 ac 0.5 180

* ---------------------------------------------------------------- loop
* Three poles at 1 kHz, so the phase is -180 deg at sqrt(3) kHz, where |H|
* is A0 / 8. The first stage sets A0.
.param cpole = {1 / (2 * 3.14159265358979 * 1e3 * 1e3)}
g1 0 x1  inp inn 4m
r1 x1 0  1k
c1 x1 0  {cpole}
g2 0 x2  x1 0    1m
r2 x2 0  1k
c2 x2 0  {cpole}
g3 0 out x2 0    1m
r3 out 0 1k
c3 out 0 {cpole}

.control
set num_threads=1
ac dec 20 1 10meg
let vcm = 1.65
write ac_0.raw frequency v(out) v(inp) v(inn) vcm

alter g1 gain = 2m
ac dec 20 1 10meg
let vcm = 1.65
write ac_1.raw frequency v(out) v(inp) v(inn) vcm
.endc
.end
