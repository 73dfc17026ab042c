datasheet test case, two-pole loop whose second pole is the load
* ============================================================================
* datasheet_load_margin.sp  A0 = 1000, 1 kHz, and 10 kOhm with cload
* ============================================================================

* ---------------------------------------------------------------- inputs
vcommon cm  0  dc 1.65
vinp    inp cm dc 0 ac 0.5
vinn    inn cm dc 0 ac 0.5 180

* ---------------------------------------------------------------- loop
* The first stage gives A0 = 1000 with a pole at 1 kHz, and the second
* stage a gain of one with its pole at 1 / (2 pi 10k cload).
.param cload=10p
g1    0 x1  inp inn 1
r1    x1 0  1k
c1    x1 0  {1 / (2 * 3.14159265358979 * 1e3 * 1e3)}
g2    0 out x1 0    0.1m
r2    out 0 10k
cload out 0 {cload}

.control
set num_threads=1
ac dec 20 1 1g
let out_dc = 0*frequency + 1.65
let target_dc = 0*frequency + 1.65
let cload_f = 0*frequency + @cload[capacitance]
write load_ac.raw frequency v(out) v(inp) v(inn) out_dc target_dc cload_f
.endc
.end
