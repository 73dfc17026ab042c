offset  input offset at three common modes
* ============================================================================
* offset.sp  servoed input offset at 0.3 V, VDD/2, VDD-0.3 V
* ============================================================================
.include ../spice/sibrail.spice
.include fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- servo
vcm  cm    0 0
eerr err   0 mid out 1000
rlp  err   servo 1g
clp  servo 0 1
einp inps  cm servo 0 0.5
einn inns  cm servo 0 -0.5
rinp inps  inp 1k
rinn inns  inn 1k

.control
set num_threads=1
let supply = @vdd[dc]

let common = 0.3
alter vcm dc = $&common
op
write op_low.raw v(inp) v(inn) v(out) v(mid)

let common = supply/2
alter vcm dc = $&common
op
write op_mid.raw v(inp) v(inn) v(out) v(mid)

let common = supply - 0.3
alter vcm dc = $&common
op
write op_high.raw v(inp) v(inn) v(out) v(mid)
.endc
.end
