sine  model buffer on a sine through both transition regions
* ============================================================================
* sine.sp  model buffer error and spectrum on a sine
* ============================================================================
* The run folder's case.spice sets vdd and freq and brings in the amplifier.
.include case.spice
.include ../fixture.spice

* ---------------------------------------------------------------- stimulus
ven  ens 0 {vdd}
ren  ens en 1k
vin  ins 0 sin({vdd/2} {vdd/2-0.5} {freq})
rin  ins inp 1k
vfb  out inn 0

* ---------------------------------------------------------------- record
* Two cycles settle and the next eight are saved. The step is 1/4096 of a
* cycle, four times finer than the points that the FFT takes. Saving starts
* 1/64 cycle early, so that eight whole cycles end exactly at the stop time.
.param step={1/(4096*freq)}
.tran {step} {10/freq} {(2-1/64)/freq} {step}

* The buffer bench's tolerance. The step limit sets the accuracy here: at tt
* the figures moved by under 1e-5 of themselves from reltol=1e-3 to 1e-6.
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
run
write sine_tran.raw v(out) v(inp)
.endc
.end
