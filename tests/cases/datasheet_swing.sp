datasheet test case, output levels at both overdrives
* ============================================================================
* datasheet_swing.sp  OUT 20 mV under VDD, then 40 mV over ground
* ============================================================================

* ---------------------------------------------------------------- levels
* The first node is the operating point's scale, which ngspice writes again
* ahead of the listed vectors, so it is VDD, which is written as supply.
vdd  vdd 0 3.3
vcm  cm  0 1.65
vinp inp cm 50m
vinn inn cm -50m
vout out 0 3.28
rout out 0 10k

.control
set num_threads=1
op
let supply = v(vdd)
write swing_high.raw v(out) v(inp) v(inn) supply

alter vinp dc = -50m
alter vinn dc = 50m
alter vout dc = 0.04
op
let supply = v(vdd)
write swing_low.raw v(out) v(inp) v(inn) supply
.endc
.end
