load_margin  open-loop margin against load capacitance
* ============================================================================
* load_margin.sp  open-loop gain and phase at VDD/2, cload from the run
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- servo
* The servo of the ac bench, 1e9 s time constant, holding OUT at VDD/2 with
* the common mode at VDD/2. The run sets cload.
vcm  cm    0 dc {vdd/2}
eerr err   0 mid out 10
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

* Solved again with another servo gain where Newton lands off the hold, as
* in the ac bench. The held OUT level is written with the sweep.
.control
set num_threads=1
op
foreach gain 3 30 1
  if abs(v(out) - v(mid)) > 1e-3
    alter eerr gain = $gain
    op
  end
end
let held = v(out)
let target = v(mid)
set held_level = "$&held"
set target_level = "$&target"
ac dec 20 0.1 1g
let out_dc = 0*frequency + $held_level
let target_dc = 0*frequency + $target_level
let cload_f = 0*frequency + @cload[capacitance]
write load_ac.raw frequency v(out) v(inp) v(inn) out_dc target_dc cload_f
.endc
.end
