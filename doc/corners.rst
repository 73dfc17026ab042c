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
too. All but the 300-sample offset run are on the schematic with the estimated
wire loads of the time; that one is on the extraction of the drawn amplifier. Each fix is a
note in the design failure record (SIBRAIL design failures), and the runs on
the drawn amplifier are in the README's table.

.. list-table:: Runs
   :header-rows: 1
   :widths: 16 48 36

   * - name
     - command
     - circuit
   * - crossings
     - ``make crossings`` (groups supply, passives, skew, ibias, enpulse;
       tables in ``build/crossings/GROUP/spec/table.md``)
     - schematic of commit 8712efc, after the fixes of section 2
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
     - schematic of commit 8712efc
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
at every corner.

2.2 Bias current 20 % off (R12)
-------------------------------

IBIAS at 1.6 uA and 2.4 uA, ac, buffer and wake-up (crossings, group ibias).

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
     - 3.63
     - 1.186
     - 67.8
     -
     - 0.66
     - 2.27
   * - ss_hot, 2.4 uA
     - 4.40
     - 1.287
     - 73.8
     - 83.7
     - 0.46
     - 1.61
   * - ff_hot, 1.6 uA
     - 4.41
     - 1.232
     - 56.1
     - 85.9
     - 2.23
     - 2.42
   * - ff_hot, 2.4 uA
     - 5.38
     - 1.290
     - 61.0
     - 66.2
     - 1.77
     - 1.82

Every locked limit holds. Before the fix, VBPC came from a resistor, which
does not track IBIAS; the cascode bias now comes from the VBPC diode, whose
current is a copy of IBIAS, so the top cascodes' margin follows the bias
current. The phase margin at ff_hot with 1.6 uA, 56.1 degrees, is the lowest
figure of this record, 1.1 degrees above the limit.

2.3 Crossings
-------------

Supply crossed (crossings, group supply): offset at 0.3 V, VDD/2 and VDD-0.3 V,
nominal sample, ss_cold at 5.5 V -0.75, -0.62, -0.39 mV and ff_hot at 3.0 V
-0.56, -0.34, -0.24 mV; wake-up 1.98 and 1.77 us; buffer 1.03 and 0.71 mV.

Passives against transistors (crossings, group passives):

.. list-table::
   :header-rows: 1

   * - case
     - ugb_min MHz
     - ratio
     - PM deg
     - Aol dB
     - wake-up us
   * - ss, low R and C, -40 C
     - 7.21
     - 1.164
     - 58.7
     - 98.6
     - 1.70
   * - ss, low R and C, 125 C
     - 4.74
     - 1.190
     - 57.7
     - 90.5
     - 1.85
   * - ff, high R and C, -40 C
     - 6.89
     - 1.261
     - 78.6
     - 101.6
     - 1.88
   * - ff, high R and C, 125 C
     - 4.35
     - 1.285
     - 72.4
     - 79.8
     - 2.03

Skewed processes at 3.0 V (crossings, group skew): sf -40 C 6.87 MHz, ratio
1.188, 71.2 degrees; sf 125 C 4.34 MHz, 1.238, 66.1 degrees, 88.9 dB; fs -40 C
7.01 MHz, 1.148, 69.3 degrees; fs 125 C 4.42 MHz, 1.223, 64.4 degrees,
77.2 dB. Buffer error sf 0.26 and 0.52 mV, fs 0.30 and 0.75 mV.

Nothing in the crossings misses a locked limit. The slow transistors with low
resistors and capacitors give the lowest phase margin of the crossings
(57.7 degrees).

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

2.6 Enable pulse and power-up (R14, R15)
----------------------------------------

Enable pulse (benches/enpulse.sp): the enabled buffer, EN low for 100 ns and
for 2 us, then high; OUT back within 0.1 % at ss_cold after 1.79 and 1.80 us,
at ff_hot after 2.04 and 2.06 us, against 10 us.

Power-up with EN tied to VDD, VDD ramped from 0 V in 1 us (benches/startup.sp):
OUT within 0.1 % 1.73 us after the ramp starts at ss_cold and 2.03 us at
ff_hot. The ENI delay capacitor was moved from a PMOS to VDD to an NMOS to VSS
(R15), so that it starts discharged at power-up and holds the output stage off
until VBP has settled. With the capacitor on VDD the start-up deck gave 1.27
and 1.17 us and no failure, so the deck alone does not show the R15 fault; the
move was made on the review's reasoning. Start-up is the own row ``startup``
at every corner.
