rest  output stage transfer for the model fit
* ============================================================================
* rest.sp  output stage transfer, OUT held at VDD/2
* ============================================================================
* OUT1 is swept by vo1 while vout holds OUT at VDD/2. The OUT1 level where
* vout carries no current is the rest level of the driver. The output stage
* has its own supply, so i(vddo) is its current alone.

vdd   vdd  0 {vdd}
vddo  vddo 0 {vdd}
vib   vib  0 {vdd}
iib   vib  ibias 2u
ven   en   0 {vdd}
vmid  mid  0 {vdd/2}

xbias   ibias en vbn vbnc vbp vbpc eni vdd 0   sibrail_bias
xoutput out1 out vbn eni vddo 0                sibrail_output

vo1   out1 0    {vdd/2} ac 0
vout  hold mid  0     ac 0
rhold out  hold 1m
rload out  mid  50k
cload out  mid  10p

.control
set num_threads=1
let supply = @vdd[dc]
let low    = supply - 2.2
let high   = supply - 0.4
dc vo1 $&low $&high 5m
write output_transfer.raw v(out1) i(vout) i(vddo)
.endc
.end
