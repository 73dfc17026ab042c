measure test case, input offset at three common-mode levels
* ============================================================================
* offset_ops.sp  input offset at three common-mode levels
* ============================================================================

* ---------------------------------------------------------------- inputs
* The first node is the operating point's scale, and ngspice writes the
* scale again ahead of the listed vectors, so it must not be one of them.
vcommon cm  0   dc 0.3
vmid    mid 0   dc 1.65
vinn    inn cm  dc 0
vinp    inp cm  dc -0.5m
* the servo's error, which a DC solution puts across the inputs
berr    err 0   v = v(inp) - v(inn)

* ---------------------------------------------------------------- output
* held 2 mV above mid, inside the 10 mV servo limit
vdrift  out mid dc 2m
rload   out 0   10k

.control
set num_threads=1

op
write op_low.raw v(inp) v(inn) v(out) v(mid) v(err)

alter vcommon dc = 1.65
alter vinp dc = 0.25m
op
write op_mid.raw v(inp) v(inn) v(out) v(mid) v(err)

alter vcommon dc = 3.0
alter vinp dc = 1.5m
op
write op_high.raw v(inp) v(inn) v(out) v(mid) v(err)
.endc
.end
