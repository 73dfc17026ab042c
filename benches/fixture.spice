* ============================================================================
* fixture.spice  bench supplies, bias source and rated load
* ============================================================================
* The bias current comes from its own supply, so i(vdd) is the amplifier's
* own current. The load returns to a VDD/2 source of its own. A corner may
* set ibias to run the amplifier off its nominal bias current.
.param ibias=2u

vdd   vdd   0     {vdd}
vmid  mid   0     {vdd/2}
vib   vib   0     {vdd}
iib   vib   ibias {ibias}
rload out   mid   50k
cload out   mid   10p

xdut  inp inn out en ibias vdd 0 sibrail
