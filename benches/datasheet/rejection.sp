rejection  common-mode and supply rejection, open loop
* ============================================================================
* rejection.sp  CMRR and PSRR of both supplies at VDD/2 common mode
* ============================================================================
.include ../fixture.spice

* ---------------------------------------------------------------- enable
ven  ens 0 {vdd}
ren  ens en 1k

* ---------------------------------------------------------------- servo
* The servo of the ac bench, 1e9 s time constant, with the common mode at
* VDD/2. Each sweep drives one source: the differential pair, the common
* mode, VDD or VSS.
vcm  cm    0 dc {vdd/2} ac 0
eerr err   0 mid out 1000
rlp  err   servo 1g
clp  servo 0 1
einp inps  cm servo 0 0.5
einn inns  cm servo 0 -0.5
vacp inpa  inps dc 0 ac 0.5
vacn inna  inns dc 0 ac 0.5 180
rinp inpa  inp 1k
rinn inna  inn 1k

.control
set num_threads=1

* differential, solved again with another servo gain where Newton missed
* the operating point, as in the ac bench
ac dec 20 0.1 10meg
foreach gain 300 3000
  if abs(v(out)[0] / (v(inp)[0] - v(inn)[0])) < 10
    alter eerr gain = $gain
    ac dec 20 0.1 10meg
  end
end
write rej_dm.raw frequency v(out) v(inp) v(inn)

* common mode
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 0.1 10meg
write rej_cm.raw frequency v(out) v(inp) v(inn)

* positive supply
alter @vcm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 0.1 10meg
write rej_ps.raw frequency v(out) v(inp) v(inn) v(vdd)

* negative supply
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 20 0.1 10meg
write rej_ns.raw frequency v(out) v(inp) v(inn) v(vss)
.endc
.end
