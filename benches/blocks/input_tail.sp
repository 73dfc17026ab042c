input stage tail currents and gm against common mode
* ============================================================================
* input_tail.sp  input stage alone, tails and gm over common mode
* ============================================================================
.include corner.spice
.include input.spice

* ---------------------------------------------------------------- supplies
vdd  vdd 0 {vdd}
vcm  cm  0 0
vdif dif 0 0
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5

* ---------------------------------------------------------------- bias stand-ins
* unit diodes fed from ideal sources, at the feeds' size and density
xnb vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
ibn vdd vbn 8u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=45 l=9 ad=13.05 as=13.05 pd=90.58 ps=90.58
ibp vbp 0 8u

* ---------------------------------------------------------------- fold stand-ins
vt1 top1 0 {vdd-0.5}
vt2 top2 0 {vdd-0.5}
vb1 bot1 0 0.65
vb2 bot2 0 0.65

xdut inp inn bot1 bot2 top1 top2 vbn vbp vdd 0 sibrail_input

.control
set num_threads=1
let step = 0.01
let vddv = @vdd[dc]
alter vdif dc = 1m
dc vcm 0 $&vddv $&step
let ip_tail = i(vb1) + i(vb2)
let in_tail = -(i(vt1) + i(vt2))
let iout_plus = -i(vt1) + i(vt2) + i(vb2) - i(vb1)
alter vdif dc = -1m
dc vcm 0 $&vddv $&step
let iout_minus = -i(vt1) + i(vt2) + i(vb2) - i(vb1)
let gm_total = -(dc1.iout_plus - iout_minus) / 2m
let ipt = dc1.ip_tail
let int = dc1.in_tail
let cmv = v(cm)
meas dc gm_min min gm_total
meas dc gm_max max gm_total
let low = 0.3
let mid = vddv/2
let high = vddv - 0.3
meas dc gm_mid find gm_total at=$&mid
meas dc ipt_low find ipt at=$&low
meas dc ipt_mid find ipt at=$&mid
meas dc int_mid find int at=$&mid
meas dc int_high find int at=$&high
echo "gm_min_us = $&gm_min"
let ratio = gm_max / gm_min
echo "gm_ratio = $&ratio"
wrdata input_tail.txt cmv ipt int gm_total
.endc
.end
