fold  fold-branch current against each boosted tail
* ============================================================================
* fold.sp  top-source current over the boosted tails, steered
* ============================================================================
.param ibias=2u

* ---------------------------------------------------------------- supplies
* The blocks are wired as in the top cell, with an ammeter in the fold's
* supply and in each of the four lines from the input stage to the fold.
vdd    vdd   0     {vdd}
vdfold vdd   vdf   0
vmid   mid   0     {vdd/2}
vib    vib   0     {vdd}
iib    vib   ibias {ibias}
ven    ens   0     {vdd}
ren    ens   en    1k

* ---------------------------------------------------------------- inputs
* A DC servo holds OUT at VDD/2 through the differential input, as in the
* offset bench. With its gain at 0 the inputs are set by vcm, vdp and vdn.
vcm    cm    0     0
eerr   err   0     mid out 10
einp   inpe  cm    err 0 0.5
einn   inne  cm    err 0 -0.5
vdp    inps  inpe  0
vdn    inns  inne  0
rinp   inps  inp   1k
rinn   inns  inn   1k

* ---------------------------------------------------------------- amplifier
xbias   ibias en vbn vbnc vbp vbpc eni vdd 0                sibrail_bias
xinput  inp inn boti1 boti2 topi1 topi2 vbn vbp vdd 0       sibrail_input
xfold   top1 top2 bot1 bot2 out1 vbp vbpc vbnc vdf 0        sibrail_fold
xoutput out1 out vbn eni vdd 0                              sibrail_output
vbot1  boti1 bot1  0
vbot2  boti2 bot2  0
vtop1  top1  topi1 0
vtop2  top2  topi2 0
rload  out   mid   50k
cload  out   mid   10p

.nodeset v(out)={vdd/2} v(err)=0

* The top sources' current is read with the servo holding OUT at VDD/2 and
* the common mode 0.3 V from each rail, where every fold device is in
* saturation. Each boosted tail is then read open loop, its pair's lower
* input (the higher, for the NMOS pair) at the rail and the other 0.4 V or
* 0.6 V from it, both ways round, as in a follower slewing. At 0.6 V one
* side takes 95 % of the tail or more (steered_share_min). Each pair's ratio
* is the top-source current at its rail over its largest tail, and the
* figure is the lower of the two. A servo that misses OUT by over 5 mV
* leaves no top current to trust, and the ratio is then printed as 0.
.control
set num_threads=1
let supply = @vdd[dc]
let ratio_min = 100
let top_min = 1
let ptail_max = 0
let ntail_max = 0
let share_min = 1
let servo_worst = 0

* every scalar set before the first operating point, so that each survives
* the next one
let common = 0
let miss = 0
let top = 0
let tail = 0
let tail_max = 0
let share = 0
let half = 0
let shift = 0
let shift_neg = 0
let ratio = 0

foreach pair 1 2
  * top sources, servo on
  if $pair = 1
    let common = 0.3
  else
    let common = supply - 0.3
  end
  alter vcm dc = $&common
  alter vdp dc = 0
  alter vdn dc = 0
  alter eerr gain = 10
  op
  foreach gain 3 30
    if abs(v(out) - v(mid)) > 5e-3
      alter eerr gain = $gain
      op
    end
  end
  let miss = abs(v(out) - v(mid))
  if miss > servo_worst
    let servo_worst = miss
  end
  let top = i(vdfold)/2
  if top < top_min
    let top_min = top
  end

  * boosted tail, servo off
  alter eerr gain = 0
  let tail_max = 0
  foreach split 0.4 0.6
    let half = $split/2
    if $pair = 1
      let common = half
    else
      let common = supply - half
    end
    alter vcm dc = $&common
    foreach sign -1 1
      let shift = $sign*half
      let shift_neg = -shift
      alter vdp dc = $&shift
      alter vdn dc = $&shift_neg
      op
      if $pair = 1
        let tail = i(vbot1) + i(vbot2)
        let share = max(i(vbot1), i(vbot2))/tail
      else
        let tail = i(vtop1) + i(vtop2)
        let share = max(i(vtop1), i(vtop2))/tail
      end
      if tail > tail_max
        let tail_max = tail
      end
      if $split = 0.6
        if share < share_min
          let share_min = share
        end
      end
    end
  end

  let ratio = top/tail_max
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if $pair = 1
    let ptail_max = tail_max
  else
    let ntail_max = tail_max
  end
end

if servo_worst > 5e-3
  let ratio_min = 0
end
let top_ua = top_min*1e6
let ptail_ua = ptail_max*1e6
let ntail_ua = ntail_max*1e6
let servo_mv = servo_worst*1e3
echo "fold_top_ua = $&top_ua"
echo "ptail_boost_ua = $&ptail_ua"
echo "ntail_boost_ua = $&ntail_ua"
echo "steered_share_min = $&share_min"
echo "servo_error_mv = $&servo_mv"
echo "fold_ratio_min = $&ratio_min"
.endc
.end
