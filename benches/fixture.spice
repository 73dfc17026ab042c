* ============================================================================
* fixture.spice  bench supplies, bias source and rated load
* ============================================================================
* The bias current comes from its own supply, so i(vdd) is the amplifier's
* own current. The load returns to a VDD/2 source of its own. A corner may
* set ibias to run the amplifier off its nominal bias current, and a run may
* set cload to load OUT with another capacitance. VSS has its own 0 V source,
* so a bench can put AC on it.
.param ibias=2u cload=10p

vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
vss   vss   0     0
vib   vib   0     {vdd}
iib   vib   ibias {ibias}
rload out   mid   50k
cload out   mid   {cload}

xdut  inp inn out en ibias vdd vss sibrail
