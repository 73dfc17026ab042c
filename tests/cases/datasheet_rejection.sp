datasheet test case, linear amplifier with known rejection
* ============================================================================
* datasheet_rejection.sp  known CMRR and both PSRRs behind unequal pins
* ============================================================================

* ---------------------------------------------------------------- drive
* The pins load their 1 kOhm feeds unequally, VDD leaks onto INP and VSS
* onto INN, so the pins carry some of every mode in every run.
vdd  vdd   0    dc 3.3 ac 0
vss  vss   0    dc 0 ac 0
vcm  cm    0    dc 1.65 ac 0
vacp inpa  cm   dc 0 ac 0.5
vacn inna  cm   dc 0 ac 0.5 180
rinp inpa  inp  1k
rinn inna  inn  1k
rlp  inp   0    10k
rln  inn   0    20k
rlk  vdd   inp  1meg
rlkn vss   inn  2meg

* ---------------------------------------------------------------- amplifier
* Differential gain 1e4 with a pole at 10 kHz, common-mode gain 1, VDD
* gain 10 and VSS gain -100: CMRR 80 dB, PSRR 60 dB from VDD and 40 dB from
* VSS at DC.
ed   nd    0    inp inn 1e4
rd   nd    ndf  1k
cd   ndf   0    {1 / (2 * 3.14159265358979 * 1e3 * 1e4)}
bout out   0    v = v(ndf) + 1 * (v(inp) + v(inn)) / 2 + 10 * v(vdd) - 100 * v(vss)

.control
set num_threads=1
ac dec 10 0.1 1meg
write rej_dm.raw frequency v(out) v(inp) v(inn)

alter @vacp[acmag] = 0
alter @vacn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 10 0.1 1meg
write rej_cm.raw frequency v(out) v(inp) v(inn)

alter @vcm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 0.1 1meg
write rej_ps.raw frequency v(out) v(inp) v(inn) v(vdd)

alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 10 0.1 1meg
write rej_ns.raw frequency v(out) v(inp) v(inn) v(vss)
.endc
.end
