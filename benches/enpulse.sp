enpulse  enabled buffer with a short low pulse on EN
* ============================================================================
* enpulse.sp  EN low for a pulse, then high, unity-gain buffer
* ============================================================================
.include fixture.spice

* ---------------------------------------------------------------- stimulus
* EN falls at 2 us and stays low for the pulse. The DC value is EN high, so
* the operating point gives the finals.
.param pulse=100n
ven  ens 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.01u 0 {2.01u+pulse} 0 {2.02u+pulse} {vdd})
ren  ens en 1k
vin  ins 0 {vdd/2}
rin  ins inp 1k
vfb  out inn 0

* Gear integration: the trapezoidal rule rings on i(vdd) after the
* release's switch edges, which the supply band would read as late.
.option method=gear

.control
set num_threads=1
op
write wakeup_op.raw v(out) i(vdd)
tran 5n 16u
write wakeup_tran.raw v(out) v(en) i(vdd)
.endc
.end
