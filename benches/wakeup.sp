wakeup  enable to settled output, unity-gain buffer
* ============================================================================
* wakeup.sp  wake-up of the unity-gain buffer at VDD/2
* ============================================================================
.include fixture.spice

* ---------------------------------------------------------------- stimulus
* The DC value is EN high, so the operating point is the enabled state that
* the transient must reach. The transient starts from its PWL value, low.
ven  ens 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
ren  ens en 1k
* A 10 mV input step at 25 us shows that OUT is driven, not held by the load
vin  ins 0 dc {vdd/2} pwl(0 {vdd/2} 25u {vdd/2} 25.01u {vdd/2+10m})
rin  ins inp 1k
vfb  out inn 0

* Gear integration: the trapezoidal rule leaves a slowly decaying ringing
* of tens of uA on i(vdd) after the release's switch edges, which the 10 %
* supply band of the wake-up time would read as a late wake-up.
.option method=gear

.control
set num_threads=1
op
write wakeup_op.raw v(out) i(vdd)
tran 5n 31u
write wakeup_tran.raw v(out) v(en) i(vdd) v(inp)
.endc
.end
