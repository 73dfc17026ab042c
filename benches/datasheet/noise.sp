noise  input-referred noise of the unity-gain buffer
* ============================================================================
* noise.sp  input noise density, and a poly resistor against 4kTR
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- buffer
* The bench resistors are noiseless, so the spectrum is the amplifier's own.
ven  ens 0 {vdd}
ren  ens en 1k noisy=0
vin  ins 0 dc {vdd/2} ac 1
rin  ins inp 1k noisy=0
vfb  out inn 0

* ---------------------------------------------------------------- lone resistor
* The nulling resistor of the output stage, driven by a test current source,
* so its own noise voltage and resistance are read from one analysis.
itest 0 rn dc 0 ac 1
xrtest rn 0 0 sky130_fd_pr__res_high_po w=1.41 l=26

* The kit gives a fully-on nfet_g5v0d10v5 a negative channel thermal noise,
* which reads as NaN in its own vector and lowers the total. Every generator
* is written, so the measurement can size what the negative terms removed.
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
