input  input stage and fold with the bias block for the model fit
* ============================================================================
* input.sp  pair currents, transconductance and OUT1 admittance over common mode
* ============================================================================
* Zero-volt sources between the input stage and the fold carry each pair's
* drain currents: i(vb1), i(vb2) the PMOS pair's into BOT1, BOT2, and
* i(vt1), i(vt2) the NMOS pair's out of TOP1, TOP2. OUT1 is held at the
* output stage's rest level (vop) by vo1, and the wiring of the fold nodes
* in the top cell is added to them.

vdd   vdd  0 {vdd}
vib   vib  0 {vdd}
iib   vib  ibias 2u
ven   en   0 {vdd}

xbias  ibias en vbn vbnc vbp vbpc eni vdd 0                  sibrail_bias
xinput inp inn bot1i bot2i top1i top2i vbn vbp vdd 0         sibrail_input
xfold  top1 top2 bot1 bot2 out1 vbp vbpc vbnc vdd 0          sibrail_fold

vb1   bot1i bot1  0
vb2   bot2i bot2  0
vt1   top1  top1i 0
vt2   top2  top2i 0
vo1   out1  0     {vop} ac 0

* ---------------------------------------------------------------- top-level wiring
* Capacitance that the drawn amplifier adds between the blocks, read from its
* extraction
cwt1  top1  0     {wire_top1}
cwt2  top2  0     {wire_top2}
cwb1  bot1  0     {wire_bot1}
cwb2  bot2  0     {wire_bot2}

* ---------------------------------------------------------------- inputs
vcm   cm   0    0
vdp   inps cm   0 ac 0.5
vdn   inns cm   0 ac 0.5 180
rinp  inps inp  1k
rinn  inns inn  1k

.control
set num_threads=1
let supply = @vdd[dc]
let steps  = 100
let k = 0
while k <= steps
  let common = k*supply/steps
  alter vcm dc = $&common
  op
  set stem = "input_op_$&k"
  write {$stem}.raw v(inp) i(vb1) i(vb2) i(vt1) i(vt2) i(vo1)
  * gm of each pair and into OUT1, well below every pole
  ac lin 1 1k 1k
  set stem = "input_gm_$&k"
  write {$stem}.raw frequency v(inp) v(inn) i(vb1) i(vb2) i(vt1) i(vt2) i(vo1)
  let k = k + 1
end

* ---------------------------------------------------------------- poles
* At each rail, where one pair works alone, and at VDD/2
alter vcm dc = 0
ac dec 20 1k 1g
write input_poles_low.raw frequency v(inp) v(inn) i(vo1)
alter vcm dc = $&supply
ac dec 20 1k 1g
write input_poles_high.raw frequency v(inp) v(inn) i(vo1)
let common = supply/2
alter vcm dc = $&common
ac dec 20 1k 1g
write input_poles_mid.raw frequency v(inp) v(inn) i(vo1)

* ---------------------------------------------------------------- OUT1 admittance at VDD/2
alter vdp acmag = 0
alter vdn acmag = 0
alter vo1 acmag = 1
ac dec 20 1k 1g
write input_out1.raw frequency i(vo1)
.endc
.end
