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
eerr err   0 mid out 1000
rlp  err   servo 1g
clp  servo 0 1
einp inps  cm servo 0 0.5
einn inns  cm servo 0 -0.5
vacp inpa  inps dc 0 ac 0.5
vacn inna  inns dc 0 ac 0.5 180
rinp inpa  inp 1k
rinn inna  inn 1k

.control
set num_threads=1
let supply = @vdd[dc]
let steps  = 100
let k = 0
while k <= steps
  let common = k*supply/steps
  alter vcm dc = $&common
  ac dec 20 0.1 1g
  * A gain under 10 at 0.1 Hz is an operating point that Newton missed
  * (the transient fallback leaves the servo unsettled): solve it again
  * with another servo gain, which sends Newton along another path.
  foreach gain 300 3000
    if abs(v(out)[0] / (v(inp)[0] - v(inn)[0])) < 10
      alter eerr gain = $gain
      ac dec 20 0.1 1g
    end
  end
  alter eerr gain = 1000
  let vcm = 0*frequency + common
  set stem = "ac_$&k"
  write {$stem}.raw frequency v(out) v(inp) v(inn) vcm
  let k = k + 1
end
.endc
.end
