buffer  unity-gain buffer over a slow triangle
* ============================================================================
* buffer.sp  buffer error from 0.5 V to VDD-0.5 V and back
* ============================================================================
.include fixture.spice

* ---------------------------------------------------------------- stimulus
ven  ens 0 {vdd}
ren  ens en 1k
vin  ins 0 pwl(0 0.5 400u {vdd-0.5} 800u 0.5)
rin  ins inp 1k
vfb  out inn 0

* A tight tolerance, because the error is read as a small difference of two
* node voltages near VDD/2.
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
tran 0.2u 800u 0 0.5u
write buffer_tran.raw v(out) v(inp)
.endc
.end
