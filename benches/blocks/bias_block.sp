bias block outputs, margins, supply current and wake-up
* ============================================================================
* bias_block.sp  bias generator against stand-in amplifier loads
* ============================================================================
.include corner.spice
.include ../../spice/sibrail_bias.spice

.model dclamp d(is=1e-15)

* Gear integration, because trapezoidal steps ring in the supply current
* once the block is off.
.option method=gear

* ---------------------------------------------------------------- supplies
* The block has its own VDD source so that its current is read alone
vddb  vdd   0  {vdd}
vddl  vddl  0  {vdd}
vmid  mid   0  {vdd/2}
vlow  low   0  1

* ---------------------------------------------------------------- IBIAS and EN
* EN is high from 3 us to 13 us
vsib  sib   0      {vdd}
iib   sib   ibias  {ibias}
ven   enp   0      pulse(0 {vdd} 3u 10n 10n 10u 30u)
ren   enp   en     1k

xdut ibias en vbn vbnc vbp vbpc eni vdd 0 sibrail_bias

* ---------------------------------------------------------------- VBN loads
* Measured unit, then 16.5 units for the output sink and the rest
vun   dun   0  {vdd/2}
xun   dun   vbn   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xunl  mid   vbn   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=66   l=2    ad=19.14 as=19.14 pd=132.58 ps=132.58
cvbn  vbn   0  0.1p

* ---------------------------------------------------------------- VBP loads
* Measured unit and 1.5 units elsewhere. The top stacks add ten more.
vup   dup   0  {vdd/2}
xup   dup   vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xupl  mid   vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=45   l=9    ad=13.05 as=13.05 pd=90.58  ps=90.58

* ---------------------------------------------------------------- top stacks
* Stack A passes all 40 uA through the cascode. Stack B passes 24 uA, with
* the other 16 uA taken at TOP as the NMOS pair would.
xta1  topa  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xta2  topa  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xta3  topa  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xta4  topa  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xta5  topa  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xtac  low   vbpc  topa  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=40   l=1    ad=11.6  as=11.6  pd=80.58  ps=80.58

xtb1  topb  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xtb2  topb  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xtb3  topb  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xtb4  topb  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xtb5  topb  vbp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=30   l=9    ad=8.7   as=8.7   pd=60.58  ps=60.58
xtbc  low   vbpc  topb  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=40   l=1    ad=11.6  as=11.6  pd=80.58  ps=80.58
itb   topb  0     16u
dtb   0     topb  dclamp

* ---------------------------------------------------------------- bottom stacks
* Mirror gate tied to the cascode drain, fed 24, 40 and 56 uA. The diodes
* clamp the ideal feeds while the block is off.
ib24  vddl  g24   24u
db24  g24   vddl  dclamp
xc24  g24   vbnc  bot24 bot24   sky130_fd_pr__nfet_g5v0d10v5  w=20   l=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
xm24  bot24 g24   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=63   l=11.5 ad=18.27 as=18.27 pd=126.58 ps=126.58

ib40  vddl  g40   40u
db40  g40   vddl  dclamp
xc40  g40   vbnc  bot40 bot40   sky130_fd_pr__nfet_g5v0d10v5  w=20   l=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
xm40  bot40 g40   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=63   l=11.5 ad=18.27 as=18.27 pd=126.58 ps=126.58

ib56  vddl  g56   56u
db56  g56   vddl  dclamp
xc56  g56   vbnc  bot56 bot56   sky130_fd_pr__nfet_g5v0d10v5  w=20   l=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
xm56  bot56 g56   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=63   l=11.5 ad=18.27 as=18.27 pd=126.58 ps=126.58

* ---------------------------------------------------------------- input pair thresholds
* Pair devices with the body on the source, 4 uA each
ivtn  vddl  gtn   4u
xvtn  gtn   gtn   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=8    l=6    ad=2.32  as=2.32  pd=16.58  ps=16.58
ivtp  gtp   0     4u
xvtp  gtp   gtp   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=18   l=5.5  ad=5.22  as=5.22  pd=36.58  ps=36.58

* ---------------------------------------------------------------- ENI load
xlp   vddl  eni   vddl  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
xln   0     eni   0     0     sky130_fd_pr__nfet_g5v0d10v5  w=40   l=0.5  ad=11.6  as=11.6  pd=80.58  ps=80.58

.control
set num_threads=1
save all
save @m.xta1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtac.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xm56.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xc40.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xvtn.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xvtp.msky130_fd_pr__pfet_g5v0d10v5[vth]
tran 2n 15u

* device figures as plain vectors
let dsat_top  = @m.xta1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let dsat_tcas = @m.xtac.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let dsat_mir  = @m.xm56.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let dsat_bcas = @m.xc40.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vth_n     = @m.xvtn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vth_p     = @m.xvtp.msky130_fd_pr__pfet_g5v0d10v5[vth]

* uniform 2 ns grid, so that time windows become index ranges
linearize v(vdd) v(en) v(eni) v(vbn) v(vbp) v(vbpc) v(vbnc) v(topa) v(topb) v(bot24) v(bot40) v(bot56) v(g40) i(vddb) i(vun) i(vup) dsat_top dsat_tcas dsat_mir dsat_bcas vth_n vth_p

* index windows for 2.0-2.9 us (off), 12-13 us (settled) and 14.5-15 us (off again)
let k_off1 = 1000
let k_off2 = 1450
let k_on1  = 6000
let k_on2  = 6499
let k_pd1  = 7250
let k_pd2  = 7500

* settled values
let vdd_v         = mean(v(vdd)[k_on1,k_on2])
let vbn_v         = mean(v(vbn)[k_on1,k_on2])
let vbp_final     = mean(v(vbp)[k_on1,k_on2])
let vbp_sg_v      = vdd_v - vbp_final
let vbpc_v        = mean(v(vbpc)[k_on1,k_on2])
let vbnc_v        = mean(v(vbnc)[k_on1,k_on2])
let vbn_unit_ua   = -1e6 * mean(i(vun)[k_on1,k_on2])
let vbp_unit_ua   = 1e6 * mean(i(vup)[k_on1,k_on2])
let top_drop_v    = vdd_v - mean(v(topa)[k_on1,k_on2])
let top_drop_24_v = vdd_v - mean(v(topb)[k_on1,k_on2])
let bot_v         = mean(v(bot40)[k_on1,k_on2])
let bot_24_v      = mean(v(bot24)[k_on1,k_on2])
let bot_56_v      = mean(v(bot56)[k_on1,k_on2])
let eni_v         = mean(v(eni)[k_on1,k_on2])
let eni_off_v     = mean(v(eni)[k_off1,k_off2])
let idd_bias_ua   = -1e6 * mean(i(vddb)[k_on1,k_on2])
let ipd_bias_na   = -1e9 * mean(i(vddb)[k_off1,k_off2])
let ipd_after_na  = -1e9 * mean(i(vddb)[k_pd1,k_pd2])

* saturation and threshold margins
let top_src_sat_v    = top_drop_v - mean(dsat_top[k_on1,k_on2])
let top_cas_sat_v    = vdd_v - top_drop_v - 1 - mean(dsat_tcas[k_on1,k_on2])
let top_thr_margin_v = mean(vth_n[k_on1,k_on2]) - top_drop_24_v
let bot_mir_sat_v    = bot_56_v - mean(dsat_mir[k_on1,k_on2])
let bot_cas_sat_v    = mean(v(g40)[k_on1,k_on2]) - bot_v - mean(dsat_bcas[k_on1,k_on2])
let bot_thr_margin_v = mean(vth_p[k_on1,k_on2]) - bot_24_v

* VBP counts as settled once VDD - VBP stays within 1 % of its final value
let half         = vdd_v / 2
let t_en         = vecmin(time + (v(en) lt half))
let vbp_out      = abs(v(vbp) - vbp_final) gt 0.01 * vbp_sg_v
let t_vbp        = vecmax(time * vbp_out * (time lt 13u))
let t_eni        = vecmin(time + (v(eni) lt half))
let t_en_off     = vecmin(time + (v(en) gt half) + (time lt 13u))
let t_eni_off    = vecmin(time + (v(eni) gt half) + (time lt 13u))
let t_vbp_us     = 1e6 * (t_vbp - t_en)
let t_eni_us     = 1e6 * (t_eni - t_en)
let t_eni_off_ns = 1e9 * (t_eni_off - t_en_off)

echo "vdd_v = $&vdd_v"
echo "vbn_v = $&vbn_v"
echo "vbp_sg_v = $&vbp_sg_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_unit_ua = $&vbn_unit_ua"
echo "vbp_unit_ua = $&vbp_unit_ua"
echo "top_drop_v = $&top_drop_v"
echo "top_drop_24_v = $&top_drop_24_v"
echo "top_src_sat_v = $&top_src_sat_v"
echo "top_cas_sat_v = $&top_cas_sat_v"
echo "top_thr_margin_v = $&top_thr_margin_v"
echo "bot_v = $&bot_v"
echo "bot_24_v = $&bot_24_v"
echo "bot_56_v = $&bot_56_v"
echo "bot_mir_sat_v = $&bot_mir_sat_v"
echo "bot_cas_sat_v = $&bot_cas_sat_v"
echo "bot_thr_margin_v = $&bot_thr_margin_v"
echo "eni_v = $&eni_v"
echo "eni_off_v = $&eni_off_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "ipd_bias_na = $&ipd_bias_na"
echo "ipd_after_na = $&ipd_after_na"
echo "t_vbp_us = $&t_vbp_us"
echo "t_eni_us = $&t_eni_us"
echo "t_eni_off_ns = $&t_eni_off_ns"
.endc
.end
