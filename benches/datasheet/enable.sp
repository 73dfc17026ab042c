enable  EN input thresholds from a slow ramp
* ============================================================================
* enable.sp  EN ramped up and down, unity-gain buffer at VDD/2
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- stimulus
* EN rises from 0 V to VDD over 500 us, holds, then falls back over 500 us.
* The rising threshold reads high by the ramp's move in the wake-up delay
* of about 2 us, 12 mV at 3.0 V and 22 mV at 5.5 V. Power-down has no such
* delay, so most of the difference between the two thresholds is this error.
ven  ens 0 dc 0 pwl(0 0 20u 0 520u {vdd} 560u {vdd} 1060u 0 1080u 0)
ren  ens en 1k
vin  ins 0 {vdd/2}
rin  ins inp 1k
vfb  out inn 0

.control
set num_threads=1
tran 0.2u 1080u 0 0.5u
write enable_tran.raw v(en) i(vdd)
.endc
.end
