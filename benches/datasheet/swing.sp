swing  open-loop output swing into the rated load
* ============================================================================
* swing.sp  output high and low, open loop, mid common mode
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- inputs
* 100 mV of overdrive either way around VDD/2, set by the control block
vcm  cm   0 {vdd/2}
vdp  inps cm 0
vdn  inns cm 0
rinp inps inp 1k
rinn inns inn 1k

* VDD is written as supply, because ngspice writes the operating point's
* scale, the first node (vdd), ahead of the listed vectors.
.control
set num_threads=1
alter vdp dc = 0.05
alter vdn dc = -0.05
op
let supply = v(vdd)
write swing_high.raw v(out) v(inp) v(inn) supply

alter vdp dc = -0.05
alter vdn dc = 0.05
op
let supply = v(vdd)
write swing_low.raw v(out) v(inp) v(inn) supply
.endc
.end
