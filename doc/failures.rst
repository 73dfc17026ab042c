=========================
SIBRAIL design failures
=========================

1. Record
=========

Each failure met while building the amplifier is kept here with its cause and
its fix. A limit still missed keeps every attempt at it, numbered, so that the
attempts can be counted. Figures are schematic figures from the run named in
each entry.

2. Circuit
==========

2.1 Sense-tail feed off by 14 %
-------------------------------

The first input stage fed each sense-tail diode from a quarter-width bias unit
(W=1 L=2 on VBN). The narrow device carried 1.73 uA instead of 2 uA, so the
boost took too little from the PMOS reference and the NMOS tail ran at 11.3 uA
instead of 8 uA in the middle of the range (``make block DECK=input_tail
CORNER=tt``). Four bias units in series were tried next, and were worse
(13.3 uA), because the upper devices of the stack see body effect. The fix feeds
each sense-tail diode from one full bias unit (It) and makes the diode four
tail units, so that it runs at the main tail density with no narrow device.

2.2 Buffer error from impact ionization at 5.5 V
-------------------------------------------------

The first signoff run gave a buffer error of 13.6 mV at ff_hot against 5 mV.
The bottom cascode on the OUT1 side has up to 3.9 V across it at 5.5 V, and its
impact-ionization current (0.36 uA at tt, 5.5 V, read as isub at the operating
point) left OUT1 for the substrate while its twin on the Y1 side, at 0.6 V,
drew none. The one-sided current is an offset of isub over gm_total. The fix
puts each bottom cascode in an isolated p-well with its body on its own source,
so the substrate current returns to BOT2 and is counted by the mirror. The
buffer error fell to 2.9 mV at ff_hot. The bias block's replica of the bottom
stack was changed to match, and its VBNC resistor was shortened from 190 to
120 kOhm, because the cascode lost its body effect and BOT had risen by
0.19 V, leaving the PMOS pair's threshold margin negative at the hot corners
(``make block DECK=bias_block CORNER=ss_hot``). After that change the buffer
error is 3.3 mV at ff_hot.

2.3 Bias start-up deadlock
--------------------------

A VBPC sink hung on VBN could not start, because the VBN feed is cascoded on
VBPC and so waits for it. The VBPC sink is taken from the IBIAS diode instead
(``make block DECK=bias_block``).

2.4 Buffer error at fast and hot three times tt's
-------------------------------------------------

The buffer error at ff_hot, 5.5 V, was 3.30 mV against 0.45 mV at tt. The L=1
top cascodes saw very different drains (Y1 near 1.3 V, OUT1 near 4.4 V), so
drain-induced barrier lowering put TOP1 about 25 mV below TOP2, and the top
sources, near the edge of saturation, turned that into a current imbalance.
A first fix, wider top cascodes with their bodies on VDD, traded this for
impact-ionization current into the VDD well of 2.7 to 3.3 mV at ss. The fix
kept makes the top cascodes W=40 L=2 with their bodies on their own sources,
and biases VBPC from a diode (W=2 L=4.5) fed by a copy of IBIAS, so that the
cascode bias follows the corner. The buffer error at ff_hot fell to 1.82 mV
(signoff run at ff_hot, schematic). The rest was the OUT1-side cascode, whose
VDS was then only 12 mV above VDSAT at ff_hot (SIBRAIL corners and mismatch
record, section 2.1), which 2.8 mends.

2.5 Cascode bias that ignored the bias current
----------------------------------------------

VBPC came from a resistor, so with IBIAS 20 % off the top cascodes' margin
moved the wrong way. The VBPC diode of 2.4 replaces it, and IBIAS at 1.6 and
2.4 uA now meets every locked limit at ss_hot and ff_hot (make crossings, group
ibias, on the extraction since 2.8).

2.6 Boost mirrors that multiplied their own mismatch
----------------------------------------------------

The 1:3 boost subtraction scales the mismatch of the reference feeds, sense
tails, their diodes and the boost mirrors by three to four in each mid-range
tail. Over 30 samples at ss_hot, 3.0 V, the bandwidth ratio reached 1.393
against 1.4. Those units are now about nine times larger at the same W/L and
density, with the bias block's masters of the feeds, and the ratio over the
same samples is 1.192 to 1.272 (own row ugb_ratio_mismatch).

2.7 ENI delay capacitor on VDD
------------------------------

The ENI delay capacitor was a PMOS to VDD, which at power-up starts charged
to the wrong side and can release the output stage before VBP has settled. It
is now an NMOS to VSS. The start-up deck showed no failure before the move
(1.27 and 1.17 us at ss_cold and ff_hot); after it, 1.73 and 2.03 us.

The start-up time cannot show the slip, because an early release makes the
start faster. With the capacitor on VDD, the present output stage and the
start-up deck as it stands (VDD, the mid-supply source and IBIAS ramped
together over 1 us, EN tied to VDD), ENI rises during the ramp and OUT
leaves its final value by 1.11 to 2.05 V once the supply is up, while the
start-up time falls to 1.67 to 2.13 us. The start-up bench therefore also
prints the largest departure of OUT from its final value from the end of the
ramp (2 us) to the end of the run, which the own row
``startup_disturbance`` holds, and the slip is the planted fault
``startup_cap_to_vdd``. The table below is from ``signoff sim
signoff/sibrail.toml startup --schematic`` at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - start-up (us)
     - departure (mV)
     - start-up, capacitor on VDD (us)
     - departure, capacitor on VDD (mV)
   * - tt
     - 2.74
     - 71.6
     - 1.90
     - 1435
   * - ss_cold
     - 2.62
     - 59.7
     - 2.13
     - 1468
   * - ss_hot
     - 2.72
     - 82.4
     - 1.83
     - 1106
   * - ff_cold
     - 3.45
     - 125
     - 1.91
     - 1764
   * - ff_hot
     - 3.68
     - 143
     - 1.67
     - 2055

Most of the present circuit's departure comes in the first 0.5 us after the
ramp, while the disabled output's junctions still couple the supply ramp
into OUT against the 50 kOhm load.

2.8 OUT1 cascode in triode at fast and hot
------------------------------------------

At ff_hot, 5.5 V, with OUT held at 0.5 V into the rated load, the driver
(five W=20 L=0.5 units) needed only 0.71 V of source-gate voltage, so OUT1
sat 0.71 V below VDD and the OUT1 cascode was 44 mV into triode. The top
sources took 0.55 to 0.62 V, and the bottom cascode kept 0.068 V over its
Vdsat with IBIAS at 2.4 uA (headroom deck, ff_hot, 5.5 V). The figures below
come from the same deck (``make block DECK=headroom``) on the schematic.

Attempt 1. A sink of five W=20 units (185 uA at tt, was 120 uA) with the
driver at L=0.9 (was 0.5) raised the driver's source-gate voltage with OUT
at 0.5 V to 0.996 V at 2 uA and 1.027 V at 2.4 uA, and the OUT1 cascode's
margin to 0.31 and 0.28 V. The sink switch grew to three units for the same
drop. The supply current at tt, 3.3 V, rose from 261 to 334 uA. The longer
driver takes C1 to 0.304 pF with the 74 fF of extracted OUT1 wire (budget
deck at tt), 4 fF over its budget of 0.3 pF; the Rz of 2.9 is sized for it,
and the item stands on the pending list.

Attempt 2. Widening the top sources alone to W=22.5 for a lower overdrive
raised their current from 40 to 60 uA a side, since they share VBP with the
bias unit. The whole VBP family (the VBP diode and its copies, the VBNC feed,
the PMOS feeds of the input stage and the comparator's source) is now 1.5
times wider at the same length, so the top sources carry 40 uA at a 0.32 V
overdrive (Vdsat near 0.32 V at ff_hot, was 0.39 V).

Attempt 3. The VBNC stack (120 kOhm over a bottom-mirror replica at the
mirror's density) put the bottom cascodes' sources too high. Without the
resistor and with a replica of W=2.3, the bottom margins at ff_hot were at
least 0.152 V at 1.6, 2 and 2.4 uA but the mirror kept only 0.115 V at
ss_cold. With 40 kOhm, a replica of W=3.0 left the cascode 0.122 V at 2.4 uA
and one of W=3.4 left the mirror 0.12 V at 1.6 uA. A replica of W=3.3 with
40 kOhm and bottom cascodes of W=80 (was 20) gives at least 0.154 V on both
at ff_hot, 2 and 2.4 uA, and 0.154 V on the mirror at ss_cold, 3.0 V.

The top drop was then set by the VBPC diode's length at ff_hot, 5.5 V
(drop at 2 uA, drop at 2.4 uA, least top-source margin, least NMOS pair
margin):

.. list-table::
   :header-rows: 1

   * - xpcd
     - drop at 2 uA (V)
     - drop at 2.4 uA (V)
     - top-source margin (V)
     - NMOS pair margin (V)
   * - W=2 L=3.5
     - 0.450 to 0.514
     - 0.497 to 0.564
     - 0.127
     - 0.151
   * - W=2 L=3.8
     - 0.483 to 0.547
     - 0.534 to 0.601
     - 0.161
     - 0.145
   * - W=2 L=4.1
     - 0.516 to 0.580
     - 0.570 to 0.637
     - 0.194
     - 0.109

L=3.8 is kept. Every fold device then has at least 0.154 V over its Vdsat at
ff_hot for OUT from 0.5 V to VDD - 0.5 V and IBIAS at 2 and 2.4 uA. The
drop itself cannot stay inside 0.50 to 0.55 V: it rises by about 0.06 V from
a common mode of 0 V to VDD, where the NMOS pair takes 16 uA a side from the
top cascodes (40 down to 24 uA), and by about 0.05 V from 2 to 2.4 uA, while
the window is 0.05 V wide. The drop is an open item of the pending list with
these three lengths as its attempts.

2.9 Phase margin under 60 degrees at fast and hot
-------------------------------------------------

After the output stage of 2.8 the least phase margin was 57.4 degrees at
ff_hot, 5.5 V, in the upper transition, because the Rz zero sat above the
output pole at the low-resistor corner. The ac bench over the whole
common-mode sweep on the schematic, at the five corners and both supplies,
gave these least margins (and the bandwidth ratio at ss_hot, 3.0 V):

.. list-table::
   :header-rows: 1

   * - xrz (w=1.41)
     - least phase margin (deg)
     - ugb_min at ss_hot, 3.0 V (MHz)
     - ratio at ss_hot, 3.0 V
   * - l=26 (6.0 kOhm)
     - 57.4, ff_hot 5.5 V
     - 4.18
     - 1.212
   * - l=32 (7.4 kOhm)
     - 60.8, ff_hot 5.5 V
     - 4.33
     - 1.233
   * - l=36 (8.3 kOhm)
     - 62.9, ff_hot 3.0 V
     - 4.46
     - 1.251

l=36 is kept. On the extraction the least margin is 61.8 degrees (ff_hot,
5.5 V). The larger Rz lifts the bandwidth near the transitions more than at
the floor, which raises the ratio by about 0.04.

2.10 Unequal mid-range tails
----------------------------

In the middle of the range both tails should carry It = 8 uA. The budget deck
gave 6.82 uA (PMOS) and 9.72 uA (NMOS) at tt, and 6.18 and 10.44 uA at
ss_cold. Each mid-range tail is four times its own feed less three times the
other pair's sense feed, so a difference between feeds is multiplied by
about 3.5. The causes, taken apart at tt with the deck's operating point:
the L=1 PMOS main tail at 0.47 V of source-drain voltage against 1.00 V on
its reference diode (-7.5 % on the PMOS tail, -16 % at ss_cold, +10 % at
ff_hot), the same effect in the PMOS sense tail, tripled by the boost (+11 %
on the NMOS tail), the PMOS feeds at VDD - 0.8 V against their master's
1.3 V (+1.6 % a feed at 3.3 V, +6 % at 5.5 V), and the VBN family 1.3 to
2.6 % below the VBP family in the bias block. The PMOS g5v0d10v5 device moves
by 1.7 to 5 % a volt of drain voltage at any length, so a longer length does
not remove it. Tails are budget-deck figures at each corner's own supply.

Attempt 1. PMOS main tail and reference at W=120 L=3 alone: PMOS tail 7.12,
6.82, 7.36, 7.29 and 8.36 uA (tt, ss_cold, ss_hot, ff_cold, ff_hot), NMOS tail
unchanged.

Attempt 2. Opposite errors planted on the NMOS side: its main tail at L=0.5
took the NMOS tail to 16.4 and 15.4 uA at ff_cold and ff_hot, and its sense
tail at L=1 left the PMOS tail at 5.98 to 7.27 uA.

Attempt 3. PMOS feeds cascoded from VBP (W=45 or 90, L=1 or 2) pushed the
feeds to the edge of saturation: PMOS tail 8.8 to 11.6 uA, NMOS tail 4.7 to
7.3 uA.

Attempt 4. Replicas of the input pair in the drains of the PMOS reference
diodes, so that each diode sees its tail's drain voltage. At the pair's own
density a replica fell into triode at 5.5 V, where the tail's source-drain
voltage (1.7 V) exceeds the diode's source-gate voltage. Drawn 1.5 times
wider, with longer PMOS tails, wider sense pairs and trimmed boost diodes,
the tails came within 4 % at tt and 9.2 % at every corner and the ratio to
1.175 at most, but 13 of the 150 offset runs needed the transient fallback
and one sample at tt settled with both pairs steered (offset -142 mV). The
four replica devices on INP and INN were not kept, because a second
operating point in the product cannot be accepted on a guess.

Attempt 5 (kept). The PMOS feeds are 6 % narrower than a VBP unit (W=42.3),
which moves both tails by the measured error at tt. The tails are 8.13 and
7.78 uA at tt (+1.7 %, -2.8 %), 7.33 and 8.55 at ss_cold, 8.39 and 7.42 at
ss_hot, within 10 % at every corner at 3.0 V (ff_hot at 3.0 V 8.67 and
7.20 uA) and at IBIAS 1.6 and 2.4 uA at ss_hot (6.68 and 6.00 uA against
6.4 uA, 10.10 and 8.84 uA against 9.6 uA). At 5.5 V the feeds' own drain
error remains: 9.00 and 7.45 uA at ff_cold, 10.46 and 6.17 uA at ff_hot.
Only a cascode on each feed would hold it, and the input block has no
cascode bias. The miss at 5.5 V is an item of the pending list.

Attempts 6 to 8 put a cascode under every PMOS tail unit and every unit of
its reference, so that a tail and its reference sit at the same source-drain
voltage at any supply. The cascode gate is made inside the block, and the
block's ports are unchanged. Ratios come from the ac bench on the schematic,
one run a corner and supply (``signoff sim signoff/sibrail.toml ac --corner
X --schematic --samples 0 --at vdd=V``), and tails from the budget deck on
the schematic (``make block DECK=budget CORNER=X VDD=V``). The same bench
gave 1.2651 at ss_cold and 1.2136 at ff_hot, 5.5 V, for attempt 5, and
1.1493 at ss_cold, 1.1887 at ss_hot and 1.1706 at ff_hot, 3.0 V.

Attempt 6. A W=40 L=1 cascode, body on VDD, under each PMOS main and sense
tail unit and each unit of RP and GP. The gate CP is a W=40 L=1 diode over a
W=10 L=4 device in triode, fed 2 uA by a W=3 L=6 NMOS feed on VBN. The PMOS
feeds were set to W=44.2, which centres both tails at 3.0 V without the L=1
tail's drain error. The PMOS tail stayed within 10 % of It, but the NMOS
main tail (L=1) and sense tail (L=3) kept their own drain error, and the
NMOS tail reached 9.76 uA at ff_cold, 5.5 V. The ac bench needed gmin
stepping at nearly every step at ff_hot, 5.5 V, and at ss_cold, ss_hot and
ff_cold, 3.0 V, and such a run took 300 to 360 s against about 60 s. At
ff_hot, 5.5 V, the bodies on VDD caused it: with each body on its own source
a 21-step cut of the ac deck at ff_hot, 5.5 V, needed gmin stepping at 3 of
its 42 operating points, against 2 for attempt 5. The 3.0 V part stayed in
attempts 7 and 8.

Attempt 7. PMOS cascodes with their bodies on their own sources and a W=20
L=4 triode device under CP, and the mirror image on the NMOS side: a W=14
L=1 cascode, body on VSS, under each NMOS tail unit and each unit of RN and
GN, with CN from a W=14 L=1 diode over a W=6 L=4 device in triode, fed 2 uA
by a W=11.25 L=9 PMOS feed on VBP. Every tail unit then sits about 0.05 V
over Vdsat at ss_cold, 3.0 V, and 0.13 V (PMOS) and 0.09 V (NMOS) at ff_hot,
5.5 V. What remains at 5.5 V is the feeds' own drain error: from 3.0 V to
5.5 V the NMOS feeds into RP and GP deliver 6 to 8 % more (about half of it
drain current beyond the channel current that the device reports, measured
with ammeters in a copy of the budget deck) and the PMOS feeds 7 to 8 %
more, and the boost subtraction multiplies the difference. The PMOS feeds
were set to centre both tails over the corners (W=43.2 into RN, W=44.6 into
GN). The ratio met 1.2 at both supplies, but ugb_min at ss_hot, 3.0 V, fell
from 4.4637 to 4.4557 MHz. It is set at a common mode of VDD, where the NMOS
pair works alone.

Attempt 8. Attempt 7 with the RN feed at W=43.7 and the GP feed at W=12.18,
which lift the boosted NMOS tail at VDD - 0.3 V by 1.2 % (31.88 uA at
ss_hot, 3.0 V) and leave both mid-range tails within 0.02 uA of attempt 7.
Every figure of the screen was met, and the candidate checks were run. The
least phase margin is 63.04 degrees (ff_hot, 5.5 V, against 62.75 for
attempt 5) and ugb_min at ss_hot, 3.0 V, is 4.4768 MHz (4.4637), but
ugb_min_ibias_low fell from 3.902 to 3.855 MHz. The 150 runs of the offset
bench (``signoff sim signoff/sibrail.toml offset --schematic`` at the five
corners) all gave figures, with sigmas of at most 2.01 mV and no sample with
both pairs steered, but six of them, at VDD - 0.3 V, fell back on ngspice's
transient operating point (five at ss_cold, one at ff_hot). The ff_hot one
(sample 3) gave -6.81 mV, where a DC sweep of the same sample from a common
mode of VDD/2 reaches -0.02 mV, and the two states differ mainly at KN (0.32 V
against 0.11 V). Attempt 5 needed the fallback in 3 of 60 runs at tt and
ss_cold, with ordinary figures, and in none of 30 at ff_hot. The start-up
bench on the schematic gave 3.26, 2.68 and 5.75 us at tt, ss_cold and ff_hot
(attempt 5: 3.23, 2.66 and 5.78 us). The enable-pulse bench on the schematic
(``signoff sim benches/crossings.toml enpulse --corner ss_cold,ff_hot
--schematic --at pulse=100e-9,2e-6``, which has no tt corner) gave 130.5 and
119.7 mV of departure after a 100 ns pulse at ss_cold and ff_hot (attempt 5:
130.7 and 106.0 mV). The headroom table (``make headroom-table``) failed at
ss_cold, 3.0 V, with IBIAS at 1.6 uA: with the common mode at VDD and OUT at
2.5 V, Newton, gmin stepping and source stepping all failed, and the
transient operating point left the driver fully on (source-gate voltage
2.87 V) with the bottom cascode 0.230 V and the bottom mirror 0.119 V under
Vdsat. Attempt 5 meets every case of the same table. A DC sweep of the
common mode from 1.5 V in 10 mV steps lost the solution at 1.95 V and fell
back on the transient operating point at 82 of its 151 points. Copies of the
headroom deck place the fault in the PMOS cascodes: it appears with them
alone, with CP from an ideal source as well, and not with the NMOS cascodes
alone. The ac bench at 3.0 V needed gmin stepping at nearly every step, and
a run took 300 to 370 s. Attempt 8 was dropped because a check that cannot
find the operating point fails.

The ratios of the three attempts are these (ac bench on the schematic):

.. list-table::
   :header-rows: 1

   * - attempt
     - VDD (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 6
     - 5.5
     - 1.0997
     - 1.1901
     - 1.1403
     - 1.1263
     - 1.1315
   * - 6
     - 3.0
     - 1.0865
     - 1.1514
     - 1.1655
     - 1.1020
     - 1.1444
   * - 7
     - 5.5
     - 1.1056
     - 1.1804
     - 1.1798
     - 1.1180
     - 1.1656
   * - 7
     - 3.0
     - 1.1112
     - 1.1772
     - 1.1882
     - 1.1224
     - 1.1653
   * - 8
     - 5.5
     - 1.1125
     - 1.1876
     - 1.1748
     - 1.1225
     - 1.1617
   * - 8
     - 3.0
     - 1.1175
     - 1.1849
     - 1.1825
     - 1.1275
     - 1.1609

The mid-range tails over the five corners are these (budget deck on the
schematic, It = 8 uA):

.. list-table::
   :header-rows: 1

   * - attempt
     - VDD (V)
     - PMOS tail (uA)
     - NMOS tail (uA)
   * - 6
     - 3.0
     - 7.75 (ss_cold) to 8.07 (ff_hot)
     - 8.07 (tt) to 8.11 (ff_hot)
   * - 6
     - 5.5
     - 7.31 (ss_cold) to 8.48 (ff_hot)
     - 9.00 (ff_hot) to 9.76 (ff_cold)
   * - 7
     - 3.0
     - 7.34 (ss_cold) to 7.91 (ff_hot)
     - 7.37 (ff_hot) to 7.72 (ss_cold)
   * - 7
     - 5.5
     - 7.35 (ss_cold) to 8.65 (ff_hot)
     - 7.74 (ff_hot) to 8.60 (ss_cold)
   * - 8
     - 3.0
     - 7.34 (ss_cold) to 7.91 (ff_hot)
     - 7.38 (ff_hot) to 7.73 (ss_cold)
   * - 8
     - 5.5
     - 7.35 (ss_cold) to 8.65 (ff_hot)
     - 7.74 (ff_hot) to 8.61 (ss_cold)

In attempt 8 the tails are 7.56 and 7.64 uA at tt, 3.3 V, and 6.15 and 6.02
uA (against 6.4 uA) and 9.41 and 8.82 uA (against 9.6 uA) at ss_hot, 3.0 V,
with IBIAS at 1.6 and 2.4 uA. None of the three is kept, so the circuit
stays at attempt 5 and the ratio at 5.5 V stays a miss at 1.2651 (ss_cold,
schematic), 1.283 on the extraction, on the pending list.
A further attempt needs the PMOS cascodes to keep a DC solution at a common
mode of VDD, at ss_cold, 3.0 V, with IBIAS at 1.6 uA.

2.11 OUT dip at wake-up
-----------------------

At wake-up ENI let go of OUT1, which a clamp had held at VDD, and turned on
the 185 uA sink in the same instant. OUT1 took about 60 ns to fall to its
level, the sink discharged the load unopposed in that time and OUT1's fall
coupled through Cc, so OUT dipped 0.79 to 0.83 V below its final value at
every corner (wake-up bench on the extraction). The wake-up row sees only
the final 0.1 % band and did not catch it. The figure below is the largest
departure of OUT from its final value between EN rising and the end of the
run (``out_departure_mv``), from the wake-up bench on the schematic at tt
unless a corner is named.

Attempt 1. A switch in the driver's source, with OUT1 held through a PMOS
switch at a 1:20 replica of driver and sink: -353 mV.

Attempt 2. The replica at 1:5 with a W=20 hold switch gave +98 mV at tt but
+1375 mV at ss_cold. At 3.0 V the PMOS hold switch is weak, and with the
driver off the fold and Cc form a positive-feedback loop that drives OUT1 to
0.14 V.

Attempt 3. The hold switch as a transmission gate: 95 to 154 mV over the
corners. What remained was the slow coupling while VBN rises and the kick
at the release from VBN's dip and the driver's channel charge.

Attempt 4. The Cc branch opened while disabled, precharged slowly and
closed after a delayed hold: -115 to -362 mV. The NMOS side of the slow
precharge path is cut off by body effect, and too little time was left
before ENI.

Attempt 5 (kept). Drain steering. Driver and sink stay biased while ENI is
low, with their drains on a node D that a transmission gate joins to OUT at
the release; a small transmission gate makes the driver a diode on D, so
OUT1 already sits at the driver's own gate voltage for the sink current.
The compensation branch is off OUT1 and its plate follows OUT1 through Rs
(0.7 MOhm), and the ENI delay capacitor was doubled to four units to give
Cc about 1 us more to settle. The departure is 44.5, 47.0, 51.1, 66.0 and
55.8 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, with wake-up times of
2.66 to 3.70 us.

Two variants of attempt 5 were dropped. A branch switch of four W=20 PMOS
units held the 3.0 V ratio at 1.179 but injected enough charge to move OUT
by 322 to 456 mV at ff_cold, and opening the driver diode on ENI itself, or
in three steps, gave 398 to 456 mV and a dead operating point at ss_cold.
The small switch (W=8 a side) with Rz at L=36 then left the ratio at
ss_hot, 3.0 V, at 1.210, over the stretch limit, so Rz was shortened to
L=31 (1.186).

On the extraction of the drawn stage the departure is 48.7 to 77.4 mV over
the five corners, and at most 83.7 mV with IBIAS at 1.6 and 2.4 uA at the
fast corners and with either supply at tt, ss_cold and ff_hot (``signoff
sim signoff/sibrail.toml wakeup``, with ``--at ibias=1.6e-6,2.4e-6`` and
``--at vdd=3.0,5.5``). The planted fault ``one_edge_release``, the earlier
stage in the schematic and the layout alike, gives 0.99 to 1.13 V.

2.12 Top-source margin at fast and cold with IBIAS low
------------------------------------------------------

The headroom deck (``make headroom-table``, schematic) left the top sources
0.098 V over Vdsat at ff_cold, 5.5 V, with IBIAS at 1.6 uA, against 0.10 V.
The VBPC diode at L=3.9 (was 3.8) raises the top drop by about 10 mV: the
least margin there is 0.104 V, every other case keeps its budget, and the
ac bench at ff_hot, ss_hot and ss_cold moved by less than 0.01 in ratio
and 0.1 deg in phase margin.

2.13 OUT kick at power-down
---------------------------

At EN falling, ENB pulled VBN to VSS, and VBP and VBPC to VDD, within 5 ns,
while ENI came through the wake-up comparator and the CMP inverters about
20 ns later. In between, the sink was off while the driver still drove OUT
through the closed output switch, and OUT rose by 91 to 184 mV at ss_cold,
ss_hot, ff_cold and ff_hot. The load takes it back with a time constant of
0.5 us, so after a 100 ns EN-low pulse OUT was still up to 168 mV off when
EN rose.

ENI's driver is now a NOR of CMP3 and ENB, so ENI falls with ENB and the
output switch is open 2 to 7 ns later. The bias switches (xsib, xsbn,
xsbnc, xsbp and xsbpc) take ENBD and ENAD, a copy of ENB delayed on EN
falling only. A current-starved tail (xenst_n, 1.0 to 1.6 uA from the VBNC
replica) discharges about 18 fF on ENS, two inverters square the edge and
xenst_l latches ENS low. The delay, 20 ns at 3.0 V to 50 ns at 5.5 V,
follows IBIAS and the capacitor rather than the corner. A long-channel
pull-down alone would be fastest at ff_hot, 5.5 V, where the output switch
also opens soonest. The tail hangs on NCG, because gate area on IBIAS
slowed the wake-up by 3 ns. At EN rising, EN itself releases the bias
switches through the NOR that makes ENBD, so the wake-up is unchanged.

The table gives OUT's largest departure from its final value after EN rises
again, and the kick while EN is low, from ``signoff sim
benches/crossings.toml enpulse --at pulse=100e-9,2e-6 --schematic`` at
ss_cold and ff_hot, with ``--at temp=125`` and ``--at temp=-40`` for ss_hot
and ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - 100 ns low, before (mV)
     - 100 ns low, after (mV)
     - 2 us low, before (mV)
     - 2 us low, after (mV)
     - kick, before (mV)
     - kick, after (mV)
   * - ss_cold
     - 125.4
     - 70.7
     - 53.8
     - 53.0
     - 138.0
     - 30.5
   * - ss_hot
     - 168.2
     - 61.5
     - 46.9
     - 48.1
     - 184.3
     - 37.8
   * - ff_cold
     - 85.3
     - 58.9
     - 67.3
     - 47.4
     - 91.3
     - 22.0
   * - ff_hot
     - 114.9
     - 57.7
     - 57.6
     - 58.0
     - 123.8
     - 29.4

Over the 16 corners of that configuration the departure after a 100 ns
pulse is 54 to 72 mV (78 to 191 mV before) and the kick at most 41 mV
(210 mV before). The wake-up, start-up and power-down current rows moved by
less than 1 ns, 1 mV and 0.03 uA (``signoff sim signoff/sibrail.toml wakeup
startup supply --schematic``).

2.14 Fold current under the boosted tail at 5.5 V
--------------------------------------------------

Each fold branch must carry more than the largest boosted tail, or the
branch that a steered tail enters starves. The top sources carried 40 uA a
side against a boosted tail budgeted at 4 It (32 uA). The 1:4 tail mirrors
sit about 4 V from their reference diodes' drain level at 5.5 V, so the
boosted tail grows with the supply. Steered wholly into one side near VSS,
the PMOS tail reached 41.3 uA (5.2 It) at ff_hot and 40.4 uA at ff_cold, and
the fold bench (own row ``fold_current``) gave 0.989 and 0.995 at 5.5 V, on
the extraction and on the schematic. At 3.0 V it gave at least 1.17. No
earlier deck steered a whole boosted tail at 5.5 V: the budget deck took the
boosted tails at tt and 3.3 V, and the headroom deck holds the pairs
balanced.

The tail mirrors were left as they are. Every change to them in note 2.10
cost the overlap at 3.0 V or the operating point, and the input stage sets
the bandwidth ratio at 3.0 V, which had about 1 % left to the stretch limit.

Attempt 1. The top sources alone at W=27 (48 uA a side), the rest of the
fold unchanged. The headroom table (``make headroom-table``) fell under its
budget in six of its fifteen cases: the top sources to 0.091 V at ff_cold
and the bottom mirror to 0.088 V at ff_hot, both with IBIAS at 1.6 uA,
because the top cascodes and the bottom mirror carried 20 % more current at
their old widths.

Attempt 2 (kept). Every fold device takes 1.2 times its width with 1.2 times
its current (top sources W=27, top cascodes W=48, bottom cascodes W=96,
bottom mirror W=37.8), so every current density of the fold is unchanged,
and with it every node voltage and the bias block's VBPC and VBNC replicas.
The fold bench gives 1.186 at ff_hot and 1.193 at ff_cold, 5.5 V, and 1.171
at ff_hot with IBIAS at 1.6 uA (``make crossings``, group fold). The headroom
table keeps every margin it had. The costs, each on the extraction unless
named: the supply current at tt rises from 346 to 362 uA, the wake-up at
ff_hot from 3.94 to 4.06 us, the input noise at 1 kHz from 137 to
147 nV/rtHz (schematic), the offset sigma over 300 samples at tt from 1.72
to 1.98 mV, and the model's bandwidth error at tt from 8.82 % to 9.87 %,
because the fold's output resistance falls by 17 % and its mirror pole fits
one step of the grid lower (9.26 against 10 MHz). The fold is 121.6 um tall
(106.3 um) and stays inside the macro's outline.

The bottom cascodes had carried the junctions of one W=80 finger in the
schematic, twice the drain area of their four drawn fingers. They now carry
the drawn fingers' areas, and C1 at OUT1 is 0.309 pF at tt with the 62 fF of
OUT1 wire of the present drawing (budget deck), against 0.32 pF.

3. Benches and measurement
==========================

3.1 No raw files from the ac bench
----------------------------------

``write ac_$&k.raw`` was read by ngspice as the vector ``k.raw``, so every ac
run was void. The file name is now built in a variable first and written as
``{$stem}.raw``.

3.2 Servo too weak at fast and cold
-----------------------------------

With a servo gain of 1, OUT stood 16 mV off VDD/2 in one mismatch sample at
ff_cold, where the open-loop gain is lowest, and the offset measurement refused
the point (19 of 150 offset runs gave no value). The servo gain was raised to
1000, and in the ac bench its time constant of 1e9 s keeps the loop open over
the whole sweep, so the servo does not enter the figures. The offset bench's
servo was changed again (3.5).

3.3 Duplicate vector in operating-point raw files
-------------------------------------------------

ngspice writes the first node of the netlist as the scale of an operating-point
plot. Where that node is also written by name, spicelib cannot read the file.
The bench fixture therefore starts with the VDD source, whose node is never
written, and the reader fails with a clear message if the case comes back.

3.4 A late release gave no figure
---------------------------------

The planted fault late_output_release (now replaced, 3.7) first produced no
wake-up figure,
because the measurement refused a run that ended outside its band, and the
sign-off does not count a run without a figure as a caught fault. A signal that
ends outside its band now gives the run's length after EN (30 us) as a lower
bound, flagged on stderr, which fails the 10 us row.

3.5 Offset bench with no operating point
----------------------------------------

The 300-sample offset run at ss_cold lost 85 samples, and 14 after the split
into drawn units, all at VDD - 0.3 V: ngspice found no operating point by gmin
or source stepping, fell back to a transient operating point, and the 1 GOhm,
1 F servo low-pass could not settle in it.

Attempt 1. A raised iteration limit mended 61 of the 85.

Attempt 2. A common-mode sweep from 0.3 V to VDD - 0.3 V converged for every
failed sample, but needed gmin stepping at every point and took seven times
as long as three operating points.

Attempt 3. The inputs are driven from the servo error directly, with a gain
of 10 and no low-pass (the offset bench has no ac analysis to keep open). All
31 samples that had failed in either form gave figures, but the repeated
300-sample run lost 11 others at VDD/2.

Attempt 4, kept. A nodeset puts OUT at VDD/2 to start Newton, and a point
that still lands more than 5 mV off VDD/2 is solved again with a servo gain
of 3, 30 and 1 in turn. The 7 samples of 300 that attempt 3 and the nodeset
still lost on the extraction each gave a figure at the first retry (SIBRAIL
corners and mismatch record, section 2.4).

3.6 Block decks without the kit's compatibility mode
----------------------------------------------------

A block deck run by ``make block`` gave a false offset of 207 mV, and scratch
copies of offset runs gave mismatch samples whose offsets differed by up to
5 mV from the same samples in signoff's runs. Both lacked ``set
ngbehavior=hsa``, the HSPICE compatibility mode in which signoff runs every
deck on the kit's models. ``make block`` writes a ``.spiceinit`` with it beside every
block run, and figures are only taken from runs that have it.

3.7 Planted faults that no longer reached the simulated circuit
---------------------------------------------------------------

Once the rows ran on the extraction of the drawn amplifier, the two planted
circuit faults, which patched only the schematic (NMOS pair drains crossed in
the input stage, ENI delay capacitor a hundred times too large), left the
simulated netlist unchanged, and the signoff run caught neither. They were
replaced by slips made in the schematic and the layout script alike, so that
LVS still matches and the extraction carries the fault: TOP1 and TOP2 crossed
between the input stage and the fold in the top cell (crossed_top_nets, buffer
error 2789 mV at tt), and the ENI delay's pull-down drawn with L=4 instead of
L=16 (short_release_sink, wake-up 30 us, a lower bound, at ff_hot). The
capacitor could not serve: drawn a hundred times larger it would not fit the
bias block's row.

3.8 An ac step whose operating point Newton missed
--------------------------------------------------

With the ac bench's mismatch row run at tt by ``make``, one of 101 common-mode
steps of sample 4 (3.0 V) ended in ngspice's transient fallback, and its
response was 0.017 at 0.1 Hz, which the measurement refuses. Each ac step now
checks its gain at 0.1 Hz and, under 10, is solved again with a servo gain of
300 and then 3000, which sends Newton along another path; the servo's 1e9 s
time constant keeps it out of the response whatever its gain. Sample 4 then
gave a figure at the first retry. ``make`` leaves the mismatch row out, since
it belongs to ss_hot.

3.9 ac steps from the transient fallback
----------------------------------------

The retry of 3.8 tested only the gain at 0.1 Hz, so a step whose operating
point came from ngspice's transient fallback passed with the servo half
settled. At ff_cold, 3.0 V, 67 of 101 steps needed the fallback, and steps
58 to 60 (common mode 1.74 to 1.80 V) gave 77 dB and 4.85 MHz between
neighbours of 108 dB and 8.4 MHz, a false ratio of 1.76. Each step now
solves its operating point first, with a servo gain of 10, a node set on OUT
and a retry at gains of 3, 30 and 1 while OUT is more than 1 mV from VDD/2.
At 3.0 V no step then needed the fallback, but at 5.5 V the first solve at
a gain of 10 still fell back in 21 of 101 steps at ff_cold and 11 at tt on
the extraction before a retry mended each one, and signoff noted the
fallback for the ac bench and for one offset sample at ss_cold. With 1000
direct Newton iterations (``.option itl1=1000``, default 100) no step of the
ac bench at any corner and supply, nominal or IBIAS 1.6 uA, reaches the
fallback. More gmin and source steps (100 each) made it worse (15 steps).
The sweep runs in about two thirds of its former time. The offset bench
still meets the fallback in one of 150 samples (ss_cold, VDD/2) at its first
gain, whatever the iteration limit or the order of its gains, and its retry
then solves the point by Newton, so signoff keeps its note for that bench.

3.10 A wake-up time from integration ringing
--------------------------------------------

With the drain-steering release (2.11) the wake-up bench gave 16.5 us at
ff_cold on the schematic. The supply current rang by about 50 uA, edge to
edge, after the release edges, which is the trapezoidal rule's own ringing
on the switch charge and not a circuit response, and the settling test
waited for it. The wake-up deck now integrates with Gear's method; the same
run gives 3.70 us. The start-up and enable-pulse decks integrate the same way,
which brought the start-up time at ff_cold from 7.19 to 3.45 us on the
schematic.

3.11 A wake-up bench blind to a held output
-------------------------------------------

With the drain-steering release (2.11) the driver and sink draw their
current before ENI rises, so the supply current no longer marks the release,
and with the input at VDD/2 the load holds a released and an unreleased OUT
at the same level. The planted fault ``short_release_sink`` then left the
output stage unreleased at tt, ss_cold and ff_hot, while the wake-up bench
gave 3.84 to 4.70 us (schematic). The wake-up and start-up decks now step the
input by 10 mV after the wake-up (25 and 26 us), and the measurement takes
its figures before the step. A run whose OUT does not follow the step within
10 % has not woken before it, so its figure is the time from EN to the step,
24 us, a lower bound over the row's limit. In the fault's runs OUT moves by
0.00002 mV, and the row fails.

3.12 An unsettled transient fallback read as an offset
------------------------------------------------------

With the ordered power-down logic (2.13), one of the 30 samples at ss_cold
on the extraction found no operating point at VDD/2 by Newton, gmin or
source stepping, and ngspice's transient fallback stopped at a point with
OUT 3.4 mV from VDD/2, inside the retry's 5 mV, but with 84 mV still across
the input resistors. It read as -118 mV of offset, and offset_mid as a
sigma of 21.7 mV (``signoff sim signoff/sibrail.toml offset``). The offset
deck now also retries a point whose input difference is not the servo's
error, and the measurement refuses one that is off by more than 0.1 mV.
The servo gain of 3 solves that sample by Newton at -2.80 mV, and the 150
samples give offset_mid 1.58 mV at worst.

3.13 A record target stopped by a row of tt alone
-------------------------------------------------

``make bandwidth-curve`` runs the model bench at the five corners, and the
agreement row holds at tt alone, so ``signoff sim`` reported the other
corners as misses and exited 1, and make stopped before the curve was drawn.
The target now goes on to the plot script, which still fails on a run that
left no figures.

4. Stretch rows
===============

4.1 Open-loop gain under 90 dB at the hot corners
-------------------------------------------------

Attempt 1. The first circuit gave 60 dB at ff_hot, 5.5 V. Tying the bottom
cascode bodies to their sources (2.2) raised it to 77 dB. The signoff run now
gives 78.1 dB at ff_hot, 3.0 V, 76.9 dB at ff_hot, 5.5 V and 86.0 dB at ss_hot,
3.0 V, against the stretch limit of 90 dB. The top cascodes (W=40 L=1) and the
minimum-length driver have the lowest intrinsic gain at 125 C. The row is a
stretch row and gates nothing.

Attempt 2. The longer top cascodes of 2.4 (W=40 L=2, bodies on their
sources) raised the gain: on the extraction the signoff run gives 79.5 dB at
ff_hot, 5.5 V, 83.7 dB at ff_hot, 3.0 V and 90.1 dB at ss_hot, 5.5 V. What
remains at ff_hot is the OUT1-side cascode near the edge of saturation (2.4)
and the minimum-length driver.

Attempt 3. The headroom of 2.8 (top sources at a 0.32 V overdrive with 1.5
times their area, the OUT1 cascode 0.28 V or more in saturation, the driver
at L=0.9) meets the row. On the extraction the ac bench gives at least
97.8 dB at every corner and both supplies (ff_hot, 3.0 V), 98.6 dB at ff_hot,
5.5 V. The offset sigma over 30 samples stays at most 2.47 mV on the
schematic (ss_cold, 0.3 V), inside the 2.5 mV budget.

4.2 Bandwidth ratio over 1.2 at the slow corners
------------------------------------------------

The signoff run gave 1.20 at ss_cold and 1.22 at ss_hot, both at 3.0 V,
against the stretch limit of 1.2 (the binding limit is 1.4). On the
extraction it gave 1.198 at ss_cold, 1.237 at ss_hot and 1.223 at ff_hot,
all at 3.0 V. The peaks sit in the transitions, where the fading pair and the
boosted pair briefly conduct together.

Attempt 1. The larger Rz of 2.9 raised the ratio at ss_hot, 3.0 V, to 1.251
on the schematic, and the balanced tails of 2.10 alone left it at 1.258.

Attempt 2 (kept). The sense pairs are drawn wider than a quarter of their
main pairs, so that each fades a little after its main pair. With the NMOS
sense pair at W=8 (was 4) and the PMOS one at W=10, 11 and 12 (was 9), the
ratio at ss_cold, 3.0 V, was 1.205, 1.191 and 1.178 on the schematic, every
other corner at most 1.15. With W=12 and the feeds of 2.10 the ratio is at
most 1.173 at every corner at 3.0 V, and 1.114 to 1.223 over 30 mismatch
samples at ss_hot, 3.0 V.


5. Layout
=========

5.1 Latch-up taps in tall rows
------------------------------

The first drawn blocks passed KLayout's deck and failed Magic's full rules on
LU.2 and LU.3: Magic wants a tap within 15 um of every diffusion, and rows of
devices 40 um tall with a ring only round the outside left their middles too
far away. Tap strips and columns inside the rows mend it, and every block is
clean in both decks (``signoff run signoff/sibrail_layout.toml``).

5.2 Box coordinates rounded to whole micrometres
------------------------------------------------

In the klayout module 0.30.12, ``db.DBox(box)`` given another ``DBox`` rounded
its coordinates to whole micrometres, which moved wires off their vias by up
to 0.5 um. The scripts copy a box by its four coordinates instead
(``devices.span``).

5.3 Fold tracks at fixed heights
--------------------------------

The fold's Y1, OUT1, BOT1 and BOT2 tracks and the bottom cascodes were
placed at fixed heights above the bottom mirror. With the mirror widened
from W=31.5 to W=37.8 (2.14), the Y1 gate plate ran down over the mirror's
drain strips: BOT1, BOT2 and VSS were shorted in LVS, and Magic and KLayout
found met1 spacing faults in the fold and the top cell. The tracks and the
bottom cascodes now follow the mirror's width, and the same formulas give
the earlier heights at the earlier width. DRC and LVS are clean on every
block and the top (``signoff run signoff/sibrail_layout.toml``).


6. Model
========

The figures in this section come from the model bench at tt on the extraction
(``signoff sim signoff/sibrail.toml model --corner tt``) unless another run is
named.

6.1 Tails taken at VDD/2
------------------------

The first fit took each tail's It at VDD/2 and let the drawn 1:3 boost make
4 It near the rail. At VDD/2 the PMOS tail carries 7.0 uA and the NMOS tail
9.5 uA, because the boost subtracts three times a sense current that is 6 %
high, so the model put 28 uA into the PMOS tail at 0 V against 34 uA and 38 uA
into the NMOS tail at VDD against 34 uA. The bandwidth error was 15.2 %. Each
tail is now taken where it works alone and fully boosted (its current at the
rail over 1 + 3), and each sense pair's share has a fade and a mid-range drift
of its own.

6.2 One pole pair at one common mode
------------------------------------

A mirror pole and a fold pole fitted at VDD/2 matched the magnitude of the
transconductance into OUT1 but not its phase: at 6.3 MHz the fit gave
-21.9 degrees against -26.5. The fold poles also move with common mode,
because the fold cascodes carry IF less the NMOS pair's current near VDD and
more near 0 V (phase at 6.3 MHz from -22.4 degrees at 0 V to -29.8 at VDD).
The fit now adds a right-half-plane zero for the gate-drain feedforward and is
made at 0 V, VDD/2 and VDD, and the model blends the three by the pairs'
fades. The bandwidth error fell to 4.4 %. The first try at the three sweeps
selected the common mode with string comparisons in the control script, which
never matched, so all three ran at VDD and gave identical fits. The deck now
sets each common mode directly.

6.3 A fitted sense level that absorbed a wrong boost mirror
-----------------------------------------------------------

With each sense pair's mid-range level fitted freely, the model followed the
tails whatever the boost mirror's ratio, so a boost mirror drawn 1:2 would
have been fitted as a sense pair at 71 % of its current and gone unseen. A
sense pair carries a quarter of It by design, so its share is now held at 1
at VDD/2 and only its drift is fitted. The model then holds the drawn 1:3
ratio, and the planted fault ``boost_mirror_one_to_two`` gives a bandwidth
error of 14.7 % against 5.4 % for the amplifier as drawn.

6.4 Model transient that stalled
--------------------------------

The model ran the ac and wake-up benches but the buffer bench stalled, with
time steps down to 1e-18 s at some initial steps and not at others. The
states of the fold, mirror, bias and release were written as ``ddt()`` times a
factor that varies (a pole that follows common mode, a time constant that
follows EN), which OpenVAF turns into extra implicit equations, and these rang
from step to step. Each state now has a fixed capacitance and a conductance
that sets its pole, and the zero's lead is taken from the two states' node
equations instead of a second ``ddt()``. The buffer bench now takes about
1,700 steps at any initial step.

6.5 IBIAS pin that ran Newton away
----------------------------------

A square-law IBIAS diode with a smooth turn-on had almost no slope at 0 V, so
the first Newton step put IBIAS at 2,000 V and the operating point failed.
The pin is linear about its rest voltage (fitted from 1.6 to 2.4 uA), and every
current of the model follows the pin current.

6.6 Power-down current with OUT1 held
-------------------------------------

The wake-up deck holds OUT1 at its rest level, so while EN was low the clamp
drove 544 uA from VDD into the holding source, which read as power-down
current. The power-down current comes from a deck of its own, with the four
blocks joined as in the amplifier and nothing held.

6.7 Model bandwidth error at ss_cold after the wider sense pairs
----------------------------------------------------------------

With the sense pairs drawn wider than a quarter of their main pairs (4.2),
the model's bandwidth error at tt rose from 5.41 % to 8.02 %, inside the
row's 10 %, and at ss_cold, 3.0 V, to 11.6 % (``make bandwidth-curve``, not a
row). The model sets each mid-range tail to its rail current over four and
fades each sense share with its main pair, so it misses the later fade of
the sense pairs in the transitions. Fitting the mid-range tails and the sense
fades from the input block would mend it; that has not been done.

6.8 Output-switch delay read as compensation capacitance
--------------------------------------------------------

With the switched output stage (2.11) the model's bandwidth error at tt rose
to 14.97 % against the extracted amplifier, over the row's 10 % (``signoff
sim signoff/sibrail.toml model --corner tt``). The fit read Cc as 2.30 pF
from the OUT1-to-OUT transadmittance below 100 kHz, where the previous stage
gave 2.16 pF. The driver's current now reaches OUT through the output switch
and the capacitance of D, a delay of about 0.1 ns, which adds a term j w gm
tau that reads as 0.12 pF beside Cc at every frequency. Cc and Rz are now
fitted, with that term apart, over 1 kHz to 30 MHz: 2.18 pF and 8.59 kOhm,
and the error at tt is 8.92 % (8.82 % after the power-down logic of 2.13).
The planted boost-mirror fault gives 17.9 % with the same fit. The other
corners, which are not rows, give 8.8 to 17.4 % (``make bandwidth-curve``).
