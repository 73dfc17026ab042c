wake  bias block settling with its loads for the model fit
* ============================================================================
* wake.sp  bias settling, release delay, EN threshold and IBIAS diode
* ============================================================================
* Every block is in place as in the amplifier, except that OUT1 is held at
* its rest level (vop) and OUT at VDD/2, so the loop is open and the bias
* block alone sets the timing.

vdd   vdd  0 {vdd}
vib   vib  0 {vdd}
iib   vib  ibias 2u
vmid  mid  0 {vdd/2}

* ---------------------------------------------------------------- enable
* 10 ns edge at 1 us through 1 kOhm, as in the wake-up bench
ven   ens  0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
ren   ens  en 1k

xbias   ibias en vbn vbnc vbp vbpc eni vdd 0                sibrail_bias
xinput  mid mid bot1 bot2 top1 top2 vbn vbp vdd 0           sibrail_input
xfold   top1 top2 bot1 bot2 out1 vbp vbpc vbnc vdd 0        sibrail_fold
xoutput out1 out vbn eni vdd 0                              sibrail_output

vo1   out1 0    {vop}
vout  out  mid  0
rload out  mid  50k
cload out  mid  10p

.control
set num_threads=1

* ---------------------------------------------------------------- wake-up
tran 10n 12u 0 10n
write wake_tran.raw v(en) v(vbp) v(vbn) v(eni) i(vdd)

* ---------------------------------------------------------------- EN threshold
let supply = @vdd[dc]
dc ven 0 $&supply 50m
write wake_enable.raw v(en) v(vbn)

* ---------------------------------------------------------------- IBIAS diode
let supply = @vdd[dc]
alter ven dc = $&supply
dc iib 1.6u 2.4u 0.2u
write wake_ibias.raw v(ibias)
.endc
.end
