off  power-down current of the blocks for the model fit
* ============================================================================
* off.sp  supply current with EN low, blocks joined as in the amplifier
* ============================================================================

vdd   vdd  0 {vdd}
vib   vib  0 {vdd}
iib   vib  ibias 2u
vmid  mid  0 {vdd/2}
ven   en   0 0

xbias   ibias en vbn vbnc vbp vbpc eni vdd 0                sibrail_bias
xinput  mid mid bot1 bot2 top1 top2 vbn vbp vdd 0           sibrail_input
xfold   top1 top2 bot1 bot2 out1 vbp vbpc vbnc vdd 0        sibrail_fold
xoutput out1 out vbn eni vdd 0                              sibrail_output

rload out  mid  50k
cload out  mid  10p

.control
set num_threads=1
op
write off_op.raw v(out) i(vdd)
.endc
.end
