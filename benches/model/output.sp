output  output stage and bias block for the model fit
* ============================================================================
* output.sp  output stage transfer, swing and compensation network
* ============================================================================
* OUT1 is held at its rest level (vop) by vo1. OUT sits on the rated load
* and is held at VDD/2 by vout through rhold, which opens for the swing
* runs. The output stage has its own supply, so i(vddo) is its current alone.

vdd   vdd  0 {vdd}
vddo  vddo 0 {vdd}
vib   vib  0 {vdd}
iib   vib  ibias 2u
ven   en   0 {vdd}
vmid  mid  0 {vdd/2}

xbias   ibias en vbn vbnc vbp vbpc eni vdd 0   sibrail_bias
xoutput out1 out vbn eni vddo 0                sibrail_output

vo1   out1 0    {vop} ac 0
vout  hold mid  0     ac 0
rhold out  hold 1m
rload out  mid  50k
cload out  mid  10p

.control
set num_threads=1
let supply = @vdd[dc]

* ---------------------------------------------------------------- output conductance
dc vout -0.1 0.1 10m
write output_conductance.raw v(out) i(vout)

* ---------------------------------------------------------------- compensation network
alter vo1 acmag = 1
ac dec 20 1k 1g
write output_ac_out1.raw frequency i(vo1) i(vout)
alter vo1 acmag = 0
alter vout acmag = 1
ac dec 20 1k 1g
write output_ac_out.raw frequency i(vo1) i(vout)

* ---------------------------------------------------------------- swing
alter vout acmag = 0
alter rhold r = 1e12
alter vo1 dc = 0
op
write output_high.raw v(out) i(vddo)
alter vo1 dc = $&supply
op
write output_low.raw v(out) i(vddo)
.endc
.end
