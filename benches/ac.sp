ac  open-loop response over common mode
* ============================================================================
* ac.sp  open-loop gain and phase, common mode 0 V to VDD
* ============================================================================
.include fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- servo
* Holds OUT at VDD/2 through the differential input with a time constant of
* 1e9 s, so the loop is open at every frequency of the sweep.
vcm  cm    0 0
eerr err   0 mid out 10
rlp  err   servo 1g
clp  servo 0 1
einp inps  cm servo 0 0.5
einn inns  cm servo 0 -0.5
vacp inpa  inps dc 0 ac 0.5
vacn inna  inns dc 0 ac 0.5 180
rinp inpa  inp 1k
rinn inna  inn 1k

* Newton's starting point: OUT where the servo holds it.
.nodeset v(out)={vdd/2} v(servo)=0
* More direct Newton iterations before gmin and source stepping, which at
* the default of 100 left steps at 5.5 V to the transient fallback.
.option itl1=1000

* Each step's operating point is solved first. A servo gain of 10 holds OUT
* within a tenth of the offset of VDD/2. Where Newton lands more than 1 mV off
* that hold (the sign of a transient fallback, whose 1 F capacitor cannot
* settle), the point is solved again with a gain of 3, 30 and 1 in turn. The
* ac analysis then repeats the same operating point.
.control
set num_threads=1
let supply = @vdd[dc]
let steps  = 100
let k = 0
while k <= steps
  let common = k*supply/steps
  alter vcm dc = $&common
  alter eerr gain = 10
  op
  foreach gain 3 30 1
    if abs(v(out) - v(mid)) > 1e-3
      alter eerr gain = $gain
      op
    end
  end
  ac dec 20 0.1 1g
  let vcm = 0*frequency + common
  set stem = "ac_$&k"
  write {$stem}.raw frequency v(out) v(inp) v(inn) vcm
  let k = k + 1
end
.endc
.end
