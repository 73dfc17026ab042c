load_step  small step of the unity-gain buffer, cload from the run
* ============================================================================
* load_step.sp  buffer step of 50 mV about VDD/2, up and down
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- stimulus
* 1 ns edges, up at 1 us and down at 4 us, small enough that the input
* stage stays linear. The run sets cload.
.param low={vdd/2-25m} high={vdd/2+25m}
ven  ens 0 {vdd}
ren  ens en 1k
vin  ins 0 dc {low} pwl(0 {low} 1u {low} 1.001u {high} 4u {high} 4.001u {low})
rin  ins inp 1k
vfb  out inn 0

.control
set num_threads=1
tran 0.5n 7u 0 0.5n
let cload_f = 0*time + @cload[capacitance]
write load_step.raw v(out) v(inp) cload_f
.endc
.end
