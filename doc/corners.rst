===================================
SIBRAIL corners and mismatch record
===================================

1. Scope
========

These runs close the cases that the five locked corners and the 30-sample
offset rows do not reach: supply and temperature crossed, passives against
transistors, the skewed processes, the bias current 20 % off, the enable pulse,
power-up, the offset over 300 samples and the bandwidth ratio over mismatch.
Each was run once outside CI and is recorded here with its figures, failures
too. The crossings, the IBIAS cases and the enable pulse are on the
extraction of the drawn amplifier as it now stands, as is the 300-sample
offset run of an earlier drawing; the ratio over 30 samples of section 2.5 and
the fixes of section 2.1 are on the schematic of the time. Each fix is a
note in the design failure record (SIBRAIL design failures), and the runs on
the drawn amplifier are in the README's table.

.. list-table:: Runs
   :header-rows: 1
   :widths: 16 48 36

   * - name
     - command
     - circuit
   * - crossings
     - ``make crossings`` (groups supply, passives, skew, ibias, enpulse,
       startup; tables in ``build/crossings/GROUP/spec/table.md``)
     - extraction of the drawn amplifier (``make layout``)
   * - budget
     - ``make block DECK=budget CORNER=<corner>``
     - schematic operating point of the whole amplifier
   * - offset 300
     - ``signoff sim signoff/sibrail.toml offset --corner ss_cold --samples 300``
     - extraction of the drawn amplifier (``make layout``), offset bench of
       failure note 3.5
   * - ratio 30
     - ``signoff sim signoff/sibrail.toml ac --corner ss_hot --samples 30 --at vdd=3.0``
     - schematic of commit 8712efc; now the own row ``ugb_ratio_mismatch``
   * - enable pulse
     - ``make crossings`` (group enpulse)
     - extraction of the drawn amplifier
   * - headroom
     - ``make block DECK=headroom CORNER=<corner> [IBIAS=2.4u]``
     - schematic operating points with OUT held low, mid and high
   * - start-up
     - ``signoff sim signoff/sibrail.toml startup``
     - schematic of commit 8712efc; now the own row ``startup``

2. Findings and fixes
=====================

2.1 Hot systematic offset (R11)
-------------------------------

Before: the buffer error at ff_hot, 5.5 V, was 3.30 mV against 0.45 mV at tt.
The budget deck showed the cause named in the review: the L=1 top cascodes saw
Y1 near 1.3 V and OUT1 near 4.4 V, and the top sources sat at the edge of
saturation. The top cascodes are now W=40 L=2 with their bodies on their own
sources, the top sources are split into ten W=15 L=9 units a side, and VBPC
comes from a diode (W=2 L=4.5) that tracks IBIAS and the corner. After: the
buffer error at ff_hot is 1.82 mV (signoff run at ff_hot). Budget deck at
ff_hot: top drop 0.61 V, TOP1 to TOP2 skew 43 mV, systematic offset at VDD/2
-1.22 mV (tt: 0.49 V, -0.20 mV).

The VBPC diode length was swept at ff_hot (systematic offset / top drop):
L=3.5 -2.78 mV / 0.50 V, L=4 -1.66 mV / 0.56 V, L=4.5 -1.22 mV / 0.61 V,
L=5 -1.05 mV / 0.66 V. L=4.5 was kept because L=5 leaves only 0.66 V of top
drop at ss_hot, 3.0 V, against the headroom budget. What remains at ff_hot is
the OUT1-side cascode: with the driver's VSG only 0.83 V at ff_hot, OUT1 sits
at 4.67 V and that cascode's VDS (0.203 V) is barely above its VDSAT
(0.191 V). The buffer error stays 3.7 times tt's; it is within the 5 mV row
at every corner. Section 2.7 gives that cascode its margin (0.28 V or more);
the buffer error at ff_hot is now 1.16 mV on the extraction.

2.2 Bias current 20 % off (R12, R25)
------------------------------------

IBIAS at 1.6 uA and 2.4 uA, ac, buffer and wake-up (crossings, group ibias,
on the extraction of the drawn amplifier; ss_hot at 3.0 V, ff_hot at 5.5 V).

.. list-table::
   :header-rows: 1

   * - case
     - ugb_min MHz
     - ratio
     - PM deg
     - Aol dB
     - buffer mV
     - wake-up us
   * - ss_hot, 1.6 uA
     - 3.86
     - 1.162
     - 76.0
     - 97.8
     - 0.51
     - 3.72
   * - ss_hot, 2.4 uA
     - 4.95
     - 1.194
     - 80.5
     - 97.8
     - 0.36
     - 2.66
   * - ff_hot, 1.6 uA
     - 4.23
     - 1.256
     - 60.0
     - 96.7
     - 1.43
     - 4.92
   * - ff_hot, 2.4 uA
     - 5.63
     - 1.181
     - 64.5
     - 98.2
     - 1.09
     - 3.47

Every locked limit holds, the stretch limits of 90 dB and, at 3.0 V, 1.2
included. VBPC comes from a diode whose current is a copy of IBIAS and VBNC
from a bottom-mirror replica, so the cascode margins follow the bias current
(SIBRAIL corners and mismatch record, 2.7). The lowest phase margin of the
record is 60.0 degrees at ff_hot, 5.5 V, with 1.6 uA; over 10 mismatch
samples there it is 59.7 degrees at least, the own row
``phase_margin_ibias_low``. The earlier schematic gave 56.1 degrees, 3.63 MHz
and 66.2 dB at the worst of these cases.

2.3 Crossings
-------------

All on the extraction (``make crossings``). Supply crossed (group supply):
offset at 0.3 V, VDD/2 and VDD-0.3 V, nominal sample, ss_cold at 5.5 V -1.02,
-0.86, -0.55 mV and ff_hot at 3.0 V -0.31, -0.25, -0.19 mV; wake-up 3.97 and
2.98 us; buffer 1.31 and 0.45 mV.

Passives against transistors (group passives):

.. list-table::
   :header-rows: 1

   * - case
     - ugb_min MHz
     - ratio
     - PM deg
     - Aol dB
     - wake-up us
   * - ss, low R and C, -40 C
     - 7.57
     - 1.137
     - 64.3
     - 99.4
     - 2.97
   * - ss, low R and C, 125 C
     - 4.88
     - 1.130
     - 64.6
     - 97.3
     - 3.08
   * - ff, high R and C, -40 C
     - 7.21
     - 1.331
     - 78.4
     - 103.4
     - 3.84
   * - ff, high R and C, 125 C
     - 4.45
     - 1.273
     - 77.1
     - 99.4
     - 4.08

Skewed processes at 3.0 V (group skew): sf -40 C 7.20 MHz, ratio 1.162,
72.6 degrees, 101.4 dB; sf 125 C 4.53 MHz, 1.142, 70.8 degrees, 98.2 dB; fs
-40 C 8.11 MHz, 1.130, 72.7 degrees, 100.4 dB; fs 125 C 4.64 MHz, 1.166,
71.7 degrees, 96.9 dB. Buffer error sf 0.24 and 0.38 mV, fs 0.30 and
0.47 mV.

The fold bench (group fold) ran at every corner of the groups above. The
top-source current over the largest boosted tail is at least 1.171 (ff_hot,
5.5 V, IBIAS 1.6 uA), 1.186 at ff_hot with high resistors and capacitors,
and 1.230 at ss_cold, 5.5 V.

Nothing in the crossings misses a locked limit, a stretch limit or the fold
row's limit. The fast transistors with high resistors and capacitors give
the highest ratio (1.331, at 5.5 V, where the ratio has no limit), and the
slow transistors with low resistors and capacitors the lowest phase margin
(64.3 degrees).

2.4 Offset over 300 samples at ss_cold (R13)
--------------------------------------------

The first 300-sample run failed: 14 of 300 samples (85 of 300 before the split
into drawn units) gave no figure, all at VDD-0.3 V, where ngspice found no
operating point and its transient fallback could not settle the servo's 1 F
capacitor. The bench was mended (failure note 3.5) and the run repeated.

The repeated run (offset 300, on the extraction of the drawn amplifier, with
the offset bench of failure note 3.5; 7 of the 300 samples needed the bench's
retry at a second servo gain) gave a figure for every sample:

.. list-table::
   :header-rows: 1

   * - common mode
     - sigma mV
     - mean mV
     - least mV
     - greatest mV
   * - 0.3 V
     - 2.17
     - -0.11
     - -6.76
     - 6.14
   * - VDD/2
     - 1.75
     - 0.00
     - -5.07
     - 4.42
   * - VDD - 0.3 V
     - 1.73
     - 0.09
     - -4.76
     - 5.21

Every sigma is under 3 mV, so the fold's referred mismatch was not changed.

2.5 Boost-unit mismatch (R17)
-----------------------------

Ratio over 30 mismatch samples at ss_hot, 3.0 V (ratio 30). Before: 1.188 to
1.393, sigma 0.038, with the small reference feeds, sense tails, diodes and
boost mirrors of the first circuit. The units were made about nine times larger
in area at the same W/L and density (reference feeds xnri and xngi W=12 L=6,
sense tails and diodes W=120 L=3 PMOS and W=42 L=3 NMOS, boost mirrors W=30 L=6
PMOS and W=12 L=6 NMOS, and the bias block's masters with them). After: 1.192 to
1.272, sigma 0.018; ugb_min 3.97 to 4.16 MHz and phase margin 70.5 to 71.9
degrees over the same samples. The case is the own row ``ugb_ratio_mismatch``
(every one of 30 samples at most 1.4).

2.6 Enable pulse and power-up (R14, R15, R53)
---------------------------------------------

Enable pulse (benches/enpulse.sp): the enabled buffer, EN low for 100 ns and
for 2 us, then high. The table gives the time for OUT to return within
0.1 % and OUT's largest departure from its final value after EN rises again
(``signoff sim benches/crossings.toml enpulse --at pulse=100e-9,2e-6`` on
the extraction). Because ENI now falls before any bias line at EN falling
(SIBRAIL design failures, 2.13), OUT moves by at most 31 mV while EN is
low, and the short pulse leaves no more on OUT than the plain wake-up.

.. list-table::
   :header-rows: 1

   * - corner
     - back after 100 ns low (us)
     - departure (mV)
     - back after 2 us low (us)
     - departure (mV)
   * - ss_cold
     - 2.75
     - 79.5
     - 2.99
     - 59.8
   * - ff_hot
     - 3.86
     - 80.7
     - 4.02
     - 79.8

Power-up with EN tied to VDD and VDD, the mid-supply source, the input and
IBIAS ramped together from 0 V over 1 us (benches/startup.sp): OUT within
0.1 % 2.94 us after VDD passes half its final value at ss_cold and 3.96 us
at ff_hot, and at most 144 mV from its final value once the supply is up (own rows
``startup`` and ``startup_disturbance``, extraction). The ENI delay
capacitor was moved from a PMOS to VDD to an NMOS to VSS (R15), so that it
starts discharged at power-up and holds the output stage off until VBP has
settled. The start-up time cannot show the slip, because an early release
makes the start faster: with the capacitor on VDD the deck gives 1.67 to
2.13 us, but OUT leaves its final value by 1.11 to 2.05 V once the supply is
up (schematic, SIBRAIL design failures, 2.7). The departure row catches it,
and the slip is the planted fault ``startup_cap_to_vdd``.

2.7 Headroom at fast and hot (R21, R22, R37, R38)
-------------------------------------------------

The headroom deck (``make block DECK=headroom CORNER=<corner>
[IBIAS=2.4u]``, schematic) holds OUT at 0.5 V, VDD/2 and VDD - 0.5 V into the
rated load with a servo, at common modes of 0 V, VDD/2 and VDD, and prints
each fold device's source-drain voltage over its Vdsat for every case.

``make headroom-table`` runs the deck at the five corners, each at its own
supply, with IBIAS at 1.6, 2 and 2.4 uA, and gives the least margin of each
fold device over the nine cases of each run, in volts, against the budget
of the architecture (section 4.8): 0.15 V at ff_hot, 5.5 V, with IBIAS at 2 and
2.4 uA, and 0.10 V elsewhere. Every run meets it.

======= === ===== ====== ======= ======= ====== ======
corner  VDD IBIAS top    top     bottom  bottom budget
        (V) (uA)  source cascode cascode mirror (V)
======= === ===== ====== ======= ======= ====== ======
tt      3.3 1.6   0.134  0.678   0.502   0.139  0.10
tt      3.3 2     0.156  0.647   0.469   0.166  0.10
tt      3.3 2.4   0.177  0.617   0.435   0.194  0.10
ss_cold 3.0 1.6   0.120  0.902   0.652   0.132  0.10
ss_cold 3.0 2     0.139  0.875   0.619   0.161  0.10
ss_cold 3.0 2.4   0.158  0.849   0.585   0.190  0.10
ss_hot  3.0 1.6   0.166  0.465   0.330   0.155  0.10
ss_hot  3.0 2     0.193  0.426   0.289   0.187  0.10
ss_hot  3.0 2.4   0.219  0.388   0.248   0.220  0.10
ff_cold 5.5 1.6   0.104  0.794   0.597   0.128  0.10
ff_cold 5.5 2     0.122  0.770   0.569   0.151  0.10
ff_cold 5.5 2.4   0.138  0.746   0.540   0.174  0.10
ff_hot  5.5 1.6   0.147  0.349   0.275   0.143  0.10
ff_hot  5.5 2     0.172  0.316   0.240   0.168  0.15
ff_hot  5.5 2.4   0.195  0.282   0.206   0.194  0.15
======= === ===== ====== ======= ======= ====== ======

The same runs give the input pairs 0.186 and 0.145 V over Vdsat and the
driver a source-gate voltage of 1.004 and 1.037 V with OUT at 0.5 V at
ff_hot, 5.5 V, with IBIAS at 2 and 2.4 uA, and the top drop 0.494 to 0.596 V
there.

Before the fix (failure note 2.8) the same deck gave at ff_hot, 5.5 V, 2 uA a
driver source-gate voltage of 0.711 V, the OUT1 cascode 0.044 V into triode
with OUT at 0.5 V, a top drop of 0.55 to 0.62 V and a bottom cascode margin of
0.068 V at 2.4 uA. Every fold device now has at least 0.15 V over its Vdsat
at ff_hot, 5.5 V, at both bias currents, and the driver at least 0.99 V. The
top drop is no longer budgeted as a window, since it moves by about 0.06 V
over the common-mode range and 0.05 V from 2 to 2.4 uA. At ss_cold, 3.0 V, the
drop is lower and the top sources keep 0.139 V, which leaves the NMOS pair
its room at a common mode of VDD (section 4.1 of the architecture).
