=======================
SIBRAIL design review
=======================

1. Scope
========

The plan of SIBRAIL was reviewed against its requirements before the first
circuit was built. The review worked concrete cases by hand at the worst
corner and reported only faults it could show. A second reading of the plan
added one case about the wake-up measurement (R10). A review of the first
circuit and of the layout plan added R11 to R19, whose runs are recorded in
the SIBRAIL corners and mismatch record. A review of the signed-off drawn
amplifier at the tolerances a user meets added R20 to R25, and a reading of
the plan's answers added R37 and R38. A review of the drawn amplifier at
both supplies, through wake-up and under a peer's datasheet conditions added
R46 to R53, a reading of the plan's answers R54 to R56, and a reading of the
fold against the boosted tails R57. Every finding below is covered by a specification row, a bench or a test, or stands on the
pending list with its best figure (R46, R54), and the figures quoted are
schematic figures from the run named beside them unless they are said to come
from the extraction.

The runs cited are these.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - name
     - command
     - what it simulates
   * - signoff run
     - ``signoff run signoff/sibrail.toml``
     - every row at the five corners, schematic, with the planted faults
   * - tail sweep
     - ``make tail-sweep``
     - the input stage alone against common mode, at tt and at ss, -40 C, 3.0 V
   * - bias deck
     - ``make block DECK=bias_block CORNER=<corner>``
     - the bias block alone with replica loads
   * - budget deck
     - ``make block DECK=budget CORNER=tt``
     - operating-point figures of the whole amplifier
   * - pytest
     - ``python3 -m pytest tests``
     - the measurement code on signals with known answers
   * - layout run
     - ``signoff run signoff/sibrail_layout.toml``
     - DRC, LVS and extraction of each block and of the whole amplifier
   * - crossings
     - ``make crossings``
     - the corners that the locked corners skip, on the extraction of the
       drawn amplifier (on the schematic before R25)
   * - headroom deck
     - ``make block DECK=headroom CORNER=<corner> [IBIAS=2.4u]``
     - fold and output margins with OUT held at 0.5 V, VDD/2 and
       VDD - 0.5 V, schematic

2. Findings
===========

The table gives each finding with its failing case, its severity, the fix that
was built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - Bandwidth floor at slow, hot and 3.0 V. A 5 uA tail in moderate
       inversion and a derating without the high MIM corner gave 2.8 to
       3.2 MHz against 3.0 MHz.
     - serious
     - It = 8 uA with the input devices near a gm/ID of 10 per volt, and the
       passive corner taken with the process in every corner.
     - Row ugb_min. The signoff run gives 4.16 MHz at ss_hot, 3.0 V, the
       lowest of all corners.
   * - R2
     - Bandwidth ratio at 3.0 V. Pairs in moderate inversion and a PMOS pair
       sized from u0 alone gave a ratio of 1.28 to 1.34.
     - serious
     - Pairs near a gm/ID of 10 at It. The PMOS pair W/L is 2.45 times the
       NMOS pair, set from the simulated gm of both pairs at It.
     - Row ugb_ratio. The signoff run gives 1.22 at ss_hot, 3.0 V, against
       1.4. The stretch limit of 1.2 is missed at ss_cold and ss_hot.
   * - R3
     - Transitions between the pairs. Sense tails biased from VBN faded
       0.125 V before the main tails and boosted the other tail early.
     - serious
     - Each sense pair is a quarter-scale copy of its main pair with its tail
       biased from its own four-unit diode, at the main tail's density.
     - Row ugb_ratio, and the tail sweep, whose curve is in the README. The
       boost starts where the main tail leaves saturation at both corners
       swept.
   * - R4
     - Phase margin at every corner. The pole-zero pair of the bottom mirror
       gate node was left out of the phase chain.
     - serious
     - The pair is counted, and the output pole and Rz are placed for the
       fast, cold corner.
     - Row phase_margin at every common mode, corner and supply. On the
       extraction the lowest is 62.7 degrees at ff_hot, 5.5 V, with the Rz
       of R20.
   * - R5
     - Output pole. The plan used gm_out / (CL + C1) without the C1 CL / Cc
       term.
     - serious
     - Minimum-length driver with C1 near 0.1 pF (budget deck), 120 uA
       budgeted in the sink for gm_out near 1.4 mS, Rz near 6 kOhm; since
       R21 and R20 the driver is at L=0.9 on a 185 uA sink (C1 0.29 pF) and
       Rz near 8.3 kOhm.
     - Row phase_margin, as for R4.
   * - R6
     - Wake-up with EN stuck low. The load holds the disabled OUT at VDD/2, so
       a dead amplifier read 0 us, and a late glitch was timed at the first
       settling.
     - serious
     - t_wake is the later of OUT's last entry into its 0.1 % band and the
       supply current's last entry into its 10 % band. A run whose enabled
       supply current is under 10 uA gives no figure. The output stage is
       released by ENI only after VBP has settled.
     - Row wakeup (1.78 to 2.14 us over the corners in the signoff run), and
       the pytest cases for a trace that never wakes and a trace with a late
       glitch.
   * - R7
     - Offset at 0.3 V. The bottom mirror carries IF + 2 It there, and the
       strong-inversion pairs raise every fold term.
     - serious
     - Top sources of 1350 um2 at 0.4 V overdrive, bottom mirror of 724 um2 at
       0.5 V, budgeted at the real currents (56 uA in the mirror at 0.3 V).
     - Rows offset_low, offset_mid and offset_high with 30 samples. At tt the
       signoff run gives 2.45, 2.08 and 2.10 mV, and the worst corner is
       ss_cold at 0.3 V with 2.54 mV.
   * - R8
     - Supply current. The tail references were not counted.
     - minor
     - Tail mirrors 1:4 with a reference of It, a boost of 3/4 It, both
       counted. The sense-tail diodes take a further It each.
     - Row idd, 263 uA at tt in the signoff run.
   * - R9
     - Wake-up time. The IBIAS diode drove the 1:50 sink gate from 2 uA.
     - minor
     - The IBIAS diode drives only small gates. VBP and VBN are driven by
       10 uA branches.
     - Row wakeup. The bias deck gives VBP within 1 % 1.09 to 1.24 us after
       EN.
   * - R10
     - Wake-up with a late release. At slow and cold the OUT1 clamp can be
       released after the run ends. With final values taken from the end of
       the same run, OUT and the supply current are in their bands, and the
       row passes an amplifier whose output stage never woke.
     - serious
     - Final values come from an EN-high operating point of the same circuit,
       and the run lasts 30 us after EN. A signal that ends outside its band
       gives the run's length after EN as a lower bound, which fails the row.
       The sink is switched by ENI, so it cannot pull OUT down while the
       driver is clamped.
     - Row wakeup, the pytest cases for an output that ends outside its band,
       and the planted fault short_release_sink (ENI released late or never,
       in the drawn circuit), which the signoff run catches on row wakeup.
   * - R11
     - Hot systematic offset. The buffer error at ff_hot, 5.5 V, was 2.0 to
       3.3 mV along the triangle against about 0.5 mV at tt: the L=1 top
       cascodes saw Y1 near 1.3 V and OUT1 near 4.4 V, and the top sources
       sat at the edge of saturation.
     - serious
     - Top cascodes W=40 L=2 with bodies on their own sources, top sources
       split into ten W=15 L=9 units a side, VBPC from a diode that follows
       IBIAS and the corner (failure note 2.4).
     - Row buffer at ff_hot: 3.30 mV before, 1.82 mV after, schematic
       (corners record, section 2.1); the extracted figure is in the README.
   * - R12
     - Bias current 20 % off. VBPC came from a resistor, so the cascode
       margin did not follow IBIAS.
     - serious
     - VBPC from the tracking diode of R11 (failure note 2.5).
     - ``make crossings``, group ibias: every locked limit met at ss_hot and
       ff_hot with 1.6 and 2.4 uA; lowest phase margin 56.1 degrees (corners
       record, section 2.2).
   * - R13
     - Offset confidence. A 30-sample sigma of 2.53 mV has a 90 % upper
       bound of 3.07 mV.
     - serious
     - The 300-sample run first lost samples to the bench's operating point
       (failure note 3.5); the bench was mended and the run repeated. No
       sigma above 3 mV, so the fold was left as drawn.
     - Offset 300 run at ss_cold on the extraction (corners record,
       section 2.4).
   * - R14
     - EN pulses of 100 ns and 2 us never simulated.
     - serious
     - None needed: OUT is back within 0.1 % 1.79 to 2.06 us after EN rises.
     - ``make crossings``, group enpulse, at ss_cold and ff_hot, schematic
       (corners record, section 2.6).
   * - R15
     - Power-up with EN tied high: the ENI delay capacitor on VDD could
       release the output stage before VBP settles.
     - minor
     - The capacitor is an NMOS gate to VSS (failure note 2.7).
     - Own row startup at every corner, on the extraction; 1.73 and 2.03 us
       at ss_cold and ff_hot on the schematic.
   * - R16
     - Dummies inside source-tied wells would forward-bias into TN or TP.
     - serious
     - Every dummy has gate, source and drain on the body net of its own
       well, so it is a shorted device.
     - LVS of each block and of the whole amplifier in
       ``signoff/sibrail_layout.toml`` (match, shorted dummies dropped), then
       the ac rows over the whole common-mode sweep on the extraction.
   * - R17
     - Boost subtraction multiplying small-unit mismatch: ratio 1.188 to
       1.393 over 30 samples at ss_hot, 3.0 V.
     - serious
     - Feeds, sense tails, their diodes and the boost mirrors about nine
       times larger at the same W/L and density, each ratio group one
       interdigitated row (failure note 2.6).
     - Own row ugb_ratio_mismatch (30 samples at ss_hot, 3.0 V, every one at
       most 1.4): 1.192 to 1.272 on the schematic; the extracted figure is in
       the README.
   * - R18
     - Matching patterns and model bins: split units moved into other bins.
     - minor
     - Main pairs as 2 by 2 cross-quads, top sources ten units a side in
       common centroid, and the schematic carries one instance for each drawn
       unit (the input stage's sense tails and diodes as three or two units
       of W=40 and W=21, the bias block's VBP diode and its copies as W=18.75
       units and its cascode copies as W=10 units, the output driver, sink
       and switch as W=20 units).
     - LVS of each block, which compares every unit's W and L within 1 %.
       The tail sweep was not repeated on the extracted input stage.
   * - R19
     - Poly resistor names: Magic extracts the fixed-width names.
     - minor
     - None needed: LVS matches the generic res_high_po of the schematic
       against the extracted res_high_po_0p35 and res_high_po_1p41.
     - LVS of the bias and output blocks in ``signoff/sibrail_layout.toml``.
   * - R20
     - Phase margin at the bias tolerance: 58.5 deg at ff_hot, 5.5 V, in the
       upper transition on the extraction, 55.5 deg with IBIAS at 1.6 uA on
       the worst of 6 mismatch samples. The Rz zero sat above the output
       pole at the low-resistor corner.
     - serious
     - Rz 1.38 times longer (res_high_po 1.41 by 36 um, about 8.3 kOhm),
       chosen over the whole sweep at every corner after the output stage
       of R21 (failure note 2.9).
     - Own row phase_margin_ibias_low (ff_hot, 5.5 V, IBIAS 1.6 uA, 10
       samples, every one at least 55 deg): 59.3 to 60.9 deg on the
       extraction. Row phase_margin: at least 62.7 deg at every corner on the
       extraction. Own row ugb_min_ibias_low (ss_hot, 3.0 V, 1.6 uA):
       3.68 MHz on the extraction.
   * - R21
     - OUT1 cascode in triode at ff_hot, 5.5 V, with OUT at 0.5 V (driver
       source-gate voltage 0.71 V), 48 to 69 mV from it at VDD/2.
     - serious
     - Sink of five W=20 units (185 uA at tt) and the driver at L=0.9
       (failure note 2.8).
     - Headroom deck at ff_hot, 5.5 V, and ss_cold, 3.0 V, at 2 and 2.4 uA
       (SIBRAIL corners and mismatch record, 2.7): OUT1 cascode at least
       0.28 V over Vdsat, driver 0.996 V at 2 uA and 1.027 V at 2.4 uA. The
       buffer row: 1.16 mV at ff_hot on the extraction.
   * - R22
     - Open-loop gain 79.5 dB at ff_hot, 5.5 V, 65.9 dB with IBIAS at
       2.4 uA: the top drop of 0.62 to 0.64 V left the NMOS pair near triode
       and the top sources' output conductance limited the gain.
     - serious
     - The VBP family at 1.5 times its width (top sources W=22.5 L=9 at a
       0.32 V overdrive), the VBPC diode at L=3.8, the bottom cascodes at
       W=80 and VBNC from 40 kOhm over a replica of W=3.3 (failure notes 2.8
       and 4.1).
     - Stretch row aol_stretch: at least 97.8 dB at every corner and supply
       on the extraction, met. IBIAS cases in the SIBRAIL corners and
       mismatch record, 2.2. The top drop window is an item of the pending
       list.
   * - R23
     - An ac step from ngspice's transient fallback passed the gain test
       with the servo half settled (ff_cold, 3.0 V).
     - minor
     - Each step solves its operating point first and retries while OUT is
       more than 1 mV from VDD/2 (failure note 3.9).
     - The ac bench at every corner: no step needs the fallback.
   * - R24
     - Unequal mid-range tails: 7.0 and 9.5 uA at tt, 6.4 and 10.4 uA at
       ss_cold against It = 8 uA; ratio 1.237 at ss_hot, 3.0 V.
     - serious
     - PMOS feeds 6 % narrower than a VBP unit, and the sense pairs wider
       than a quarter of their main pairs (failure notes 2.10 and 4.2).
     - Budget deck: 8.13 and 7.78 uA at tt, within 10 % at every corner at
       3.0 V; at 5.5 V the fast corners miss, which the pending list
       records. Stretch row ugb_ratio_stretch: 1.168 at ss_hot on the
       extraction, met. Own row ugb_ratio_mismatch: 1.122 to 1.236 on the
       extraction. Tail sweep on the extracted input stage
       (``make tail-sweep``).
   * - R25
     - Stale records: the IBIAS cases from an older schematic, and comments
       that no longer matched the circuit.
     - minor
     - The crossings and IBIAS cases rerun on the extraction, and the
       comments of the resized devices rewritten.
     - ``make crossings`` on the extraction (SIBRAIL corners and mismatch
       record, 2.2 and 2.3).
   * - R37
     - The driver's first budget of 0.80 V was too low for the stack at
       IBIAS 2.4 uA.
     - serious
     - Budget of 0.90 V at 2.4 uA, met by the sink and driver of R21.
     - Headroom deck at ff_hot, 5.5 V, 2.4 uA: 1.027 V. Rows idd (333.8 uA
       at tt on the extraction) and phase_margin.
   * - R38
     - A 0.50 V top drop leaves the top sources 0.11 V over a 0.39 V Vdsat,
       so their output conductance limits the gain to about 85 to 87 dB,
       and a lower overdrive raises their referred offset.
     - serious
     - Lower top-source overdrive with 1.5 times their area (R22). The
       offset was budgeted against the schematic's 2.48 mV.
     - Stretch row aol_stretch (met). Offset rows: at most 2.47 mV on the
       schematic and 1.97 mV on the extraction over 30 samples at every
       corner.
   * - R46
     - The bandwidth ratio at 5.5 V, 1.195 at tt and 1.212 to 1.287 at the
       fast and slow corners (extraction), against at most 1.168 at 3.0 V.
     - serious
     - None kept. Three attempts cascoded the PMOS tails and their
       references (and then the NMOS ones) from a bias made inside the
       input stage (failure note 2.10, attempts 6 to 8).
     - Ac bench at 5.5 V on the extraction: 1.192 at tt, 1.211 to 1.283 at
       the other corners, a miss on the pending list with its best figure.
       Attempt 8 reached 1.188 on the schematic but lost its operating point
       in the headroom deck at ss_cold, 3.0 V, IBIAS 1.6 uA. The ratio at
       3.0 V stays met (1.187 at ss_hot on the extraction).
   * - R47
     - OUT dipped 0.79 to 0.83 V below its final value at the release,
       because ENI let go of OUT1 and turned on the sink in one instant.
     - serious
     - Drain steering: driver and sink biased on their own drain node while
       disabled, the driver held as a diode, and an output switch that joins
       the node to OUT at the release (failure note 2.11, attempt 5).
     - Own row wakeup_disturbance: 48.7 to 77.4 mV on the extraction over
       the five corners, at most 83.7 mV with IBIAS at 1.6 and 2.4 uA and
       at either supply (wake-up bench). The planted fault
       one_edge_release, the earlier release in schematic and layout,
       gives 0.99 to 1.13 V and fails it. EN-pulse deck: 56 to 80 mV
       (SIBRAIL corners and mismatch record, 2.6).
   * - R48
     - No load-capacitance limit was stated (53.6 deg with 30 pF at tt).
     - moderate
     - Phase margin and buffer overshoot against load capacitance in the
       datasheet, with the largest load for 45 and 55 deg.
     - ``make datasheet-curves`` on the extraction: 55 deg up to 29.7 pF at
       tt and 19.9 pF at ff_hot, 45 deg up to 48.3 and 33.2 pF (datasheet,
       3.3 and 4).
   * - R49
     - The datasheet did not say why the rejection of VDD falls with
       frequency.
     - minor
     - Both rejections against frequency, with the reason: above the
       dominant pole Cc ties the driver's gate to OUT.
     - ``make datasheet-curves`` on the extraction: from VDD 55.1 dB at
       10 kHz and 35.2 dB at 100 kHz, from VSS 74.2 and 58.4 dB, at tt
       (datasheet, 3.3 and 4).
   * - R50
     - The buffer-use phase margin at the ends of the output range was 3 to
       5 deg under the row's figure.
     - minor
     - The buffer-use margin with OUT at 0.5 V and VDD - 0.5 V at ff_hot,
       5.5 V, IBIAS 2 and 1.6 uA, in the datasheet.
     - ``make datasheet-curves`` on the extraction: 65.0 and 64.1 deg at
       2 uA, 60.5 and 61.9 deg at 1.6 uA, with OUT at 0.5 V and VDD - 0.5 V
       (datasheet, 3.3).
   * - R51
     - The top-drop window and the 0.3 pF C1 budget could not hold as
       written.
     - minor
     - Top sources budgeted as margins (0.15 V at ff_hot, 5.5 V, with IBIAS
       at 2 and 2.4 uA, 0.10 V elsewhere) and C1 at 0.32 pF. The OUT1
       wiring was redrawn (the fold's cascodes mirrored in pairs, the
       output stage's OUT1 drops shared), which took its extracted wire
       from 77.7 to 56.0 fF.
     - ``make headroom-table`` at the five corners with IBIAS at 1.6, 2
       and 2.4 uA: least margins 0.154 and 0.173 V at ff_hot, 5.5 V, with
       2 and 2.4 uA, and 0.104 V elsewhere (ff_cold, 5.5 V, 1.6 uA), all
       met (SIBRAIL corners and mismatch record, 2.7). Budget deck at tt:
       C1 0.303 pF. Every phase-margin row met.
   * - R52
     - Figures in the README and the failure records that no run supported.
     - minor
     - The README, datasheet and failure-record figures regenerated, each
       naming its run. The crossover record is left for the model's refit.
     - Reading the README, the datasheet and the records.
   * - R53
     - The start-up row could not fail on the R15 slip (the ENI delay
       capacitor to VDD): the slip makes the start faster.
     - minor
     - The start-up bench also prints OUT's largest departure from its
       final value after the supply ramp, held by the own row
       startup_disturbance at 250 mV; the slip is the planted fault
       startup_cap_to_vdd (failure note 2.7).
     - startup_disturbance: 55.7 to 144.3 mV on the extraction; with the
       slip 1.11 to 2.05 V (schematic, every corner).
   * - R54
     - Cascoding the PMOS reference feeds made the ratio at 5.5 V worse; the
       supply term sits in the PMOS tails' drain voltage.
     - serious
     - The feeds are left uncascoded, and the attempts act on the PMOS
       tails' drain voltage (failure note 2.10).
     - Budget deck at both supplies and every corner, recorded in failure
       note 2.10 for each attempt; the offset bench's 150 samples on
       attempt 8, with no sample steered. The tails at 5.5 V stay on the
       pending list.
   * - R55
     - Neither reordering of the release (clamp first, or a ramped sink)
       kept OUT within 0.1 V.
     - serious
     - As R47: the driver stays biased on its drain node, so OUT1 is at its
       operating level when the output is joined.
     - As R47, at every corner.
   * - R56
     - The area steps of the floorplan did not reach 52,000 um2.
     - minor
     - The floorplan compaction belongs to the drawing of the compact
       macro; this work kept the present floorplan.
     - Area figure of the layout configuration: 79,863 um2 (``signoff run
       signoff/sibrail_layout.toml``).
   * - R57
     - At 5.5 V the boosted PMOS tail (41.3 uA, ff_hot) exceeded the 40 uA
       top sources.
     - minor
     - Every fold device 1.2 times wider, IF = 48 uA.
     - Own row fold_current at both supply ends: at least 1.186.

3. Cases found sound
====================

The review also worked these cases and found no fault: no dead zone at
3.0 V, slow and cold; the PMOS pair saturated at a common mode of 0 V and the
NMOS pair at VDD; the output swing of 0.5 V to VDD - 0.5 V into the rated load;
gate stress under 5.5 V; power-down leakage in the nanoamperes; the IBIAS
shunt; no latch-like state in the enable sequence; and the CPU time of the
sign-off run.
