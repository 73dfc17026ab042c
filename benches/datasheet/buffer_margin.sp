buffer_margin  open-loop margin in buffer use, OUT at the common mode
* ============================================================================
* buffer_margin.sp  open-loop gain and phase, OUT held at 0.5 V to VDD-0.5 V
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- servo
* The ac bench's servo, 1e9 s time constant, holding OUT at the common mode
* as a unity-gain buffer would, so the load draws its buffer-use current.
vcm  cm    0 dc {vdd/2}
eerr err   0 cm out 10
rlp  err   servo 1g
clp  servo 0 1
einp inps  cm servo 0 0.5
einn inns  cm servo 0 -0.5
vacp inpa  inps dc 0 ac 0.5
vacn inna  inns dc 0 ac 0.5 180
rinp inpa  inp 1k
rinn inna  inn 1k

.nodeset v(out)={vdd/2} v(servo)=0
.option itl1=1000

* ---------------------------------------------------------------- levels
* OUT at 0.5 V, VDD/2 and VDD - 0.5 V. Each operating point is solved again
* with another servo gain where Newton lands off the hold, as in the ac
* bench, and the held level is written with its sweep.
.control
set num_threads=1
let supply = @vdd[dc]
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = supply/2
let levels[2] = supply - 0.5
let k = 0
while k < 3
  let level = levels[k]
  alter vcm dc = $&level
  alter eerr gain = 10
  op
  foreach gain 3 30 1
    if abs(v(out) - v(cm)) > 1e-3
      alter eerr gain = $gain
      op
    end
  end
  let held = v(out)
  set held_level = "$&held"
  set common_level = "$&level"
  ac dec 20 0.1 1g
  let out_dc = 0*frequency + $held_level
  let vcm = 0*frequency + $common_level
  let ibias_a = 0*frequency + @iib[dc]
  set stem = "buffer_margin_$&k"
  write {$stem}.raw frequency v(out) v(inp) v(inn) out_dc vcm ibias_a
  let k = k + 1
end
.endc
.end
