datasheet test case, resistor divider and a lone resistor
* ============================================================================
* datasheet_noise.sp  known thermal noise of plain resistors
* ============================================================================

* ---------------------------------------------------------------- divider
* OUT is VIN / 2 behind 500 Ohm, so the input noise is that of 2 kOhm
vin  in  0 dc 0 ac 1
r1   in  out 1k
r2   out 0   1k

* ---------------------------------------------------------------- lone resistor
itest 0 rn dc 0 ac 1
rtest rn 0 10k

.control
set num_threads=1
noise v(out) vin dec 10 10 1meg 1
setplot noise1
write noise_amp.raw all

noise v(rn) itest dec 10 10 1meg
setplot noise3
write noise_res.raw frequency onoise_spectrum inoise_spectrum
.endc
.end
