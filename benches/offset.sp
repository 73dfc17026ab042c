offset  input offset at three common modes
* ============================================================================
* offset.sp  servoed input offset at 0.3 V, VDD/2, VDD-0.3 V
* ============================================================================
.include fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- servo
vcm  cm    0 0
* A DC servo only, so the error drives the inputs directly, with a gain of
* 10 that holds OUT within a tenth of the offset of VDD/2. A gain of 1000
* behind a 1 GOhm, 1 F low-pass left some mismatch samples at ss, -40 C with
* no operating point, and the transient fallback could not settle the 1 F
* capacitor.
eerr err   0 mid out 10
einp inps  cm err 0 0.5
einn inns  cm err 0 -0.5
rinp inps  inp 1k
rinn inns  inn 1k

* Newton's starting point: OUT where the servo holds it.
.nodeset v(out)={vdd/2} v(err)=0

* Each level is an operating point from scratch. Where Newton lands off the
* servo's hold (OUT more than 5 mV from VDD/2), or on a point that is no DC
* solution (the input resistors still carrying current, the sign of an
* unsettled transient fallback), the point is solved again with a servo gain
* of 3, 30 and 1 in turn, which sends Newton along another path to the same
* point; the measurement refuses a point still off.
.control
set num_threads=1
let supply = @vdd[dc]

let common = 0.3
alter vcm dc = $&common
alter eerr gain = 10
op
foreach gain 3 30 1
  if abs(v(out) - v(mid)) > 5e-3 | abs(v(inp) - v(inn) - v(err)) > 1e-4
    alter eerr gain = $gain
    op
  end
end
write op_low.raw v(inp) v(inn) v(out) v(mid) v(err)

let common = supply/2
alter vcm dc = $&common
alter eerr gain = 10
op
foreach gain 3 30 1
  if abs(v(out) - v(mid)) > 5e-3 | abs(v(inp) - v(inn) - v(err)) > 1e-4
    alter eerr gain = $gain
    op
  end
end
write op_mid.raw v(inp) v(inn) v(out) v(mid) v(err)

let common = supply - 0.3
alter vcm dc = $&common
alter eerr gain = 10
op
foreach gain 3 30 1
  if abs(v(out) - v(mid)) > 5e-3 | abs(v(inp) - v(inn) - v(err)) > 1e-4
    alter eerr gain = $gain
    op
  end
end
write op_high.raw v(inp) v(inn) v(out) v(mid) v(err)
.endc
.end
