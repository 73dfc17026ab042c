budget figures of the whole amplifier at one corner
* ============================================================================
* budget.sp  operating-point figures beside the architecture budgets
* ============================================================================
.include corner.spice
.include ../../spice/sibrail_bias.spice
.include ../../spice/sibrail_input.spice
.include ../../spice/sibrail_fold.spice
.include ../../spice/sibrail_output.spice

* ---------------------------------------------------------------- supplies
* Each block has its own supply ammeter. The blocks are wired as in the top
* cell, without its wire loads.
vdd     vdd    0    {vdd}
vdbias  vdd    vdb  0
vdin    vdd    vdi  0
vdfold  vdd    vdf  0
vdout   vdd    vdo  0
vmid    mid    0    {vdd/2}
vib     vib    0    {vdd}
iib     vib    ibias {ibias}
ven     en     0    {vdd}

* ---------------------------------------------------------------- servo
vcm  cm    0 {vdd/2}
eerr err   0 mid out 1000
rlp  err   servo 1g
clp  servo 0 1
einp inp   cm servo 0 0.5
einn inn   cm servo 0 -0.5

xbias   ibias en vbn vbnc vbp vbpc eni vdb 0      sibrail_bias
xinput  inp inn bot1 bot2 top1 top2 vbn vbp vdi 0 sibrail_input
xfold   top1 top2 bot1 bot2 out1 vbp vbpc vbnc vdf 0 sibrail_fold
xoutput out1 out vbn eni vdo 0                   sibrail_output
rload   out mid 50k
cload   out mid 10p

.control
set num_threads=1
let supply = @vdd[dc]
op

* block currents
let i_bias = i(vdbias)*1e6
let i_input = i(vdin)*1e6
let i_fold = i(vdfold)*1e6
let i_output = i(vdout)*1e6
let i_total = -i(vdd)*1e6
echo "bias_ua = $&i_bias"
echo "input_ua = $&i_input"
echo "fold_ua = $&i_fold"
echo "output_ua = $&i_output"
echo "total_ua = $&i_total"

* tails at mid supply
let pt = (@m.xinput.xpt1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xpt2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xpt3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xpt4.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let nt = (@m.xinput.xnt1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xnt2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xnt3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xnt4.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
echo "ptail_mid_ua = $&pt"
echo "ntail_mid_ua = $&nt"

* input devices at It
let gmp = @m.xinput.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xinput.xmp1b.msky130_fd_pr__pfet_g5v0d10v5[gm]
let idp = @m.xinput.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xmp1b.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmn = @m.xinput.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xinput.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[gm]
let idn = @m.xinput.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xmn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_p = abs(gmp/idp)
let gmid_n = abs(gmn/idn)
let gm_p_us = gmp*1e6
let gm_n_us = gmn*1e6
echo "gm_over_id_pmos = $&gmid_p"
echo "gm_over_id_nmos = $&gmid_n"
echo "gm_pmos_pair_us = $&gm_p_us"
echo "gm_nmos_pair_us = $&gm_n_us"

* fold and output stage
let i_top = 10*abs(@m.xfold.xpf1a.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let i_sink = i_output
let gm_out = 5*@m.xoutput.xpda.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e3
* C1 adds the 62 fF of OUT1 wire of the drawn amplifier (Magic extraction),
* leaving out its coupling to D and RZA, which the switches join to OUT and
* OUT1 once enabled.
* The diode and branch switches count on their OUT1 side only.
let c1 = (5*@m.xoutput.xpda.msky130_fd_pr__pfet_g5v0d10v5[cgg] + 4*abs(@m.xfold.xpc2a.msky130_fd_pr__pfet_g5v0d10v5[cdd]) + 4*@m.xfold.xpc2a.msky130_fd_pr__pfet_g5v0d10v5[capbd] + abs(@m.xfold.xnc2.msky130_fd_pr__nfet_g5v0d10v5[cdd]) + @m.xfold.xnc2.msky130_fd_pr__nfet_g5v0d10v5[capbd] + abs(@m.xoutput.xdn.msky130_fd_pr__nfet_g5v0d10v5[cdd]) + @m.xoutput.xdn.msky130_fd_pr__nfet_g5v0d10v5[capbd] + abs(@m.xoutput.xdp.msky130_fd_pr__pfet_g5v0d10v5[cdd]) + @m.xoutput.xdp.msky130_fd_pr__pfet_g5v0d10v5[capbd] + abs(@m.xoutput.xzn.msky130_fd_pr__nfet_g5v0d10v5[cdd]) + @m.xoutput.xzn.msky130_fd_pr__nfet_g5v0d10v5[capbd] + abs(@m.xoutput.xzp.msky130_fd_pr__pfet_g5v0d10v5[cdd]) + @m.xoutput.xzp.msky130_fd_pr__pfet_g5v0d10v5[capbd] + 62e-15)*1e12
echo "fold_top_ua = $&i_top"
echo "sink_ua = $&i_sink"
echo "gm_out_ms = $&gm_out"
echo "c1_pf = $&c1"
let top_drop = supply - v(top1)
let top_skew_mv = (v(top2) - v(top1))*1e3
let bot_drop = v(bot1)
echo "top_drop_v = $&top_drop"
echo "top_skew_mv = $&top_skew_mv"
echo "bot1_v = $&bot_drop"
let vos_mv = (v(inp) - v(inn))*1e3
echo "vos_mid_mv = $&vos_mv"

* boosted tails near the rails
let low = 0.3
alter vcm dc = $&low
op
let pt = (@m.xinput.xpt1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xpt2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xpt3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xinput.xpt4.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let i_mirror = (@m.xfold.xnm1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xfold.xnm1b.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
echo "ptail_low_ua = $&pt"
echo "bottom_mirror_low_ua = $&i_mirror"
let high = supply - 0.3
alter vcm dc = $&high
op
let nt = (@m.xinput.xnt1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xnt2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xnt3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xinput.xnt4.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
echo "ntail_high_ua = $&nt"
.endc
.end
