startup  power-up with EN tied to VDD, unity-gain buffer
* ============================================================================
* startup.sp  power-up of the buffer with EN tied to VDD
* ============================================================================

* ---------------------------------------------------------------- supplies
* Every supply and the bias current ramp together from 1 us to 2 us. The DC
* values are the powered state, so the operating point gives the finals.
.param ibias=2u
vdd   vdd   0     dc {vdd}   pwl(0 0 1u 0 2u {vdd})
vmid  mid   0     dc {vdd/2} pwl(0 0 1u 0 2u {vdd/2})
iib   0     ibias dc {ibias} pwl(0 0 1u 0 2u {ibias})
rload out   mid   50k
cload out   mid   10p

xdut  inp inn out en ibias vdd 0 sibrail

* ---------------------------------------------------------------- buffer
ren  vdd en  1k
* A 10 mV input step at 26 us shows that OUT is driven, not held by the load
vin  ins   0     dc {vdd/2} pwl(0 0 1u 0 2u {vdd/2} 26u {vdd/2} 26.01u {vdd/2+10m})
rin  ins inp 1k
vfb  out inn 0

* Gear integration: the trapezoidal rule rings on i(vdd) after the
* release's switch edges, which the supply band would read as late.
.option method=gear

.control
set num_threads=1
op
write wakeup_op.raw v(out) i(vdd)
tran 5n 32u
write wakeup_tran.raw v(out) v(en) i(vdd) v(inp)
.endc
.end
