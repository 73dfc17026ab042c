triangle  model buffer over the slow triangle of buffer.sp
* ============================================================================
* triangle.sp  model buffer error from 0.5 V to VDD-0.5 V and back
* ============================================================================
* The stimulus, options and step are those of benches/buffer.sp, so the run
* can be held against the transistors' buffer run point by point.
.include case.spice
.include ../fixture.spice

* ---------------------------------------------------------------- stimulus
ven  ens 0 {vdd}
ren  ens en 1k
vin  ins 0 pwl(0 0.5 400u {vdd-0.5} 800u 0.5)
rin  ins inp 1k
vfb  out inn 0

.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
tran 0.2u 800u 0 0.5u
write triangle_tran.raw v(out) v(inp)
.endc
.end
