fold and output headroom with OUT held across its swing
* ============================================================================
* headroom.sp  fold and output margins, OUT held low, mid, high
* ============================================================================
.include corner.spice
.include ../../spice/sibrail_bias.spice
.include ../../spice/sibrail_input.spice
.include ../../spice/sibrail_fold.spice
.include ../../spice/sibrail_output.spice

* ---------------------------------------------------------------- supplies
vdd     vdd    0    {vdd}
vmid    mid    0    {vdd/2}
vib     vib    0    {vdd}
iib     vib    ibias {ibias}
ven     en     0    {vdd}

* ---------------------------------------------------------------- servo
* Holds OUT at vhold, so the driver carries the sink current less what
* the rated load returns.
vhold hold  0 {vdd/2}
vcm  cm    0 {vdd/2}
eerr err   0 hold out 1000
rlp  err   servo 1g
clp  servo 0 1
einp inp   cm servo 0 0.5
einn inn   cm servo 0 -0.5

xbias   ibias en vbn vbnc vbp vbpc eni vdd 0       sibrail_bias
xinput  inp inn bot1 bot2 top1 top2 vbn vbp vdd 0  sibrail_input
xfold   top1 top2 bot1 bot2 out1 vbp vbpc vbnc vdd 0 sibrail_fold
xoutput out1 out vbn eni vdd 0                    sibrail_output
rload   out mid 50k
cload   out mid 10p

.control
set num_threads=1
let supply = @vdd[dc]
let commons = vector(3)
let commons[1] = supply/2
let commons[2] = supply
let holds = vector(3)
let holds[0] = 0.5
let holds[1] = supply/2
let holds[2] = supply - 0.5

* worst margin of each fold device over every case
let worst = vector(8) + 10
let vsg_low = 10
let pair_worst = 10
let drop_low = 10
let drop_high = 0
let servo_worst = 0

let c = 0
while c < 3
  let common = commons[c]
  alter vcm dc = $&common
  let h = 0
  while h < 3
    let level = holds[h]
    alter vhold dc = $&level
    op
    * A missed servo is solved again at other loop gains
    foreach gain 300 3000
      if abs(v(out) - v(hold)) > 1e-3
        alter eerr gain = $gain
        op
      end
    end
    alter eerr gain = 1000
    let miss = abs(v(out) - v(hold))
    if miss > servo_worst
      let servo_worst = miss
    end

    * margin over vdsat, PMOS signs folded
    let m0 = abs(@m.xfold.xpf1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfold.xpf1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m1 = abs(@m.xfold.xpf2a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfold.xpf2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m2 = abs(@m.xfold.xpc1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfold.xpc1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m3 = abs(@m.xfold.xpc2a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xfold.xpc2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let m4 = @m.xfold.xnc1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xfold.xnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m5 = @m.xfold.xnc2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xfold.xnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m6 = @m.xfold.xnm1a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xfold.xnm1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m7 = @m.xfold.xnm2a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xfold.xnm2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let vsg = supply - v(out1)
    let drop = supply - v(top2)
    let idrv = 5*abs(@m.xoutput.xpda.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
    let nmarg = @m.xinput.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xinput.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let pmarg = abs(@m.xinput.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xinput.xmp1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    echo "case cm=$&common out=$&level: drop $&drop vsg $&vsg idrv_ua $&idrv"
    echo "  top source $&m0 $&m1  top cascode $&m2 $&m3  bottom cascode $&m4 $&m5  bottom mirror $&m6 $&m7"
    echo "  nmos pair $&nmarg  pmos pair $&pmarg"

    let margins = vector(8)
    let margins[0] = m0
    let margins[1] = m1
    let margins[2] = m2
    let margins[3] = m3
    let margins[4] = m4
    let margins[5] = m5
    let margins[6] = m6
    let margins[7] = m7
    let k = 0
    while k < 8
      if margins[k] < worst[k]
        let worst[k] = margins[k]
      end
      let k = k + 1
    end
    if min(nmarg, pmarg) < pair_worst
      let pair_worst = min(nmarg, pmarg)
    end
    if drop < drop_low
      let drop_low = drop
    end
    if drop > drop_high
      let drop_high = drop
    end
    if h = 0
      if vsg < vsg_low
        let vsg_low = vsg
      end
    end
    let h = h + 1
  end
  let c = c + 1
end

let top_source_margin = min(worst[0], worst[1])
let top_cascode_margin = min(worst[2], worst[3])
let bottom_cascode_margin = min(worst[4], worst[5])
let bottom_mirror_margin = min(worst[6], worst[7])
let out1_cascode_margin = worst[3]
let fold_margin_min = vecmin(worst)
echo "top_drop_min_v = $&drop_low"
echo "top_drop_max_v = $&drop_high"
echo "top_source_margin_v = $&top_source_margin"
echo "top_cascode_margin_v = $&top_cascode_margin"
echo "out1_cascode_margin_v = $&out1_cascode_margin"
echo "bottom_cascode_margin_v = $&bottom_cascode_margin"
echo "bottom_mirror_margin_v = $&bottom_mirror_margin"
echo "fold_margin_min_v = $&fold_margin_min"
echo "input_pair_margin_v = $&pair_worst"
echo "driver_vsg_out_low_v = $&vsg_low"
echo "servo_error_max_v = $&servo_worst"
.endc
.end
