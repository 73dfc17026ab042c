slew  large-signal step of the unity-gain buffer
* ============================================================================
* slew.sp  buffer step 0.5 V to VDD-0.5 V and back
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- stimulus
* 10 ns edges, up at 1 us and down at 6 us. The DC value is the low level,
* so the operating point is the settled start.
ven  ens 0 {vdd}
ren  ens en 1k
vin  ins 0 dc 0.5 pwl(0 0.5 1u 0.5 1.01u {vdd-0.5} 6u {vdd-0.5} 6.01u 0.5)
rin  ins inp 1k
vfb  out inn 0

.control
set num_threads=1
tran 2n 11u 0 5n
write slew_tran.raw v(out) v(inp)
.endc
.end
