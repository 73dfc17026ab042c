====================
SIBRAIL datasheet
====================

Rail-to-rail-input operational amplifier hard macro, SKY130, 3.0 V to 5.5 V

1. Description
==============

SIBRAIL is a two-stage operational amplifier whose input common-mode range
reaches both supply rails while its unity-gain bandwidth stays nearly
constant. It is built from the PDK's 5 V g5v0d10v5 devices, runs from 3.0 V to
5.5 V and from -40 C to 125 C, and draws 362 uA at 3.3 V. An EN input turns
every branch off and releases the output stage only once the first stage is
biased, so that the output wakes in at most 4.1 us at every corner with OUT
within 80 mV of its final value throughout, from an IBIAS source with no
capacitance on the pin.

A complementary input stage drives a folded-cascode summing stage, which
drives a Miller-compensated class-A output stage. Each main input pair has a
quarter-scale sense pair, whose current, mirrored 1:3, is taken from the
reference of the other pair's 1:4 tail mirror, so both tails carry It in the
middle of the range. As one pair leaves its range near a rail, its sense
current stops, and the surviving tail rises to about 4 It at 3.0 V and
doubles its gm. At 5.5 V the drain error of the 1:4 tail mirror lifts it to
4.5 to 5.2 It. Each fold branch carries 48 uA, more than the largest boosted
tail at every corner and both supply ends.
The bias block takes 2 uA from outside on IBIAS and holds the cascode biases
and the enable chain.

::

            +--------------------- sibrail_input ---------------------+
  INP ----->| PMOS pair + tail        NMOS pair + tail                |
  INN ----->| PMOS sense pair ------> boost mirror 1:3 --> NMOS tail  |
            | NMOS sense pair ------> boost mirror 1:3 --> PMOS tail  |
            +-----+ BOT1 BOT2 (PMOS drains)    TOP1 TOP2 (NMOS drains)+
                  v                                   v
            +------------------- sibrail_fold -------------------+
            | PMOS sources + cascodes   NMOS cascoded mirror load| OUT1
            +----------------------------------------------------+--+
                                                                    v
            +------------------ sibrail_output -----------------+
            | PMOS common-source driver, NMOS sink, Rz + Cc     |---> OUT
            | output switch and driver diode, released by ENI   |
            +---------------------------------------------------+
  IBIAS --->+------------------ sibrail_bias -------------------+
  EN ------>| 2 uA mirror, cascode bias, enable, ENI release    |---> VBN VBNC VBP VBPC ENI
            +---------------------------------------------------+

The macro is 374.6 um by 213.2 um (79,863 um2). Its views are the SPICE
subcircuits of ``spice/``, the layout drawn by ``layout/sibrail.py``, and the
Verilog-A model ``model/sibrail.va`` for OpenVAF.

2. Pins
=======

The seven pins are labelled on metal 3 at the macro's edge.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 14 74

   * - pin
     - type
     - function
   * - INP
     - analog in
     - non-inverting input, 0 V to VDD
   * - INN
     - analog in
     - inverting input, 0 V to VDD
   * - OUT
     - analog out
     - output, rated for 50 kOhm to VDD/2 in parallel with 10 pF; high
       impedance while EN is low
   * - EN
     - digital in
     - enable, active high, CMOS levels referred to VDD and VSS
   * - IBIAS
     - current in
     - bias current, 2 uA into the pin, which sits near 1.2 V at tt
   * - VDD
     - supply
     - 3.0 V to 5.5 V
   * - VSS
     - ground
     - 0 V, also the substrate tie

3. Electrical characteristics
=============================

3.1 Conditions
--------------

Unless a line says otherwise, the figures hold for the rated load (50 kOhm to
VDD/2 in parallel with 10 pF), IBIAS = 2 uA from its own source with no
capacitance on the pin, and EN at VDD through 1 kOhm. Typical is the tt
process at 3.3 V and 27 C. The worst figure is the worst over the five
sign-off corners below, each at its own supply unless a supply is named.
Resistors and capacitors move with the transistors. Bandwidth, phase
margin, gain margin and the bandwidth ratio are those of the differential
open-loop gain, with the AC split between INP and INN and OUT referred to
V(INP) - V(INN).

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 3.0 V
     - 125 C
     - high
   * - ff_cold
     - ff
     - 5.5 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 5.5 V
     - 125 C
     - low

Every figure names the netlist that gave it: the extraction of the drawn
amplifier (capacitance, Magic), the schematic, or the model.

3.2 Specification rows
----------------------

The rows of the specification are simulated on the extraction of the drawn
amplifier by ``signoff run signoff/sibrail.toml``, and each is met at every
corner, the two stretch rows included. The offset rows take 30 mismatch samples with fixed seeds at each
corner and are held as a sigma.

.. list-table:: Specification rows, extracted
   :header-rows: 1
   :widths: 24 16 30 30

   * - row
     - limit
     - typical
     - worst
   * - unity-gain bandwidth, worst common mode
     - at least 3 MHz
     - 6.16 MHz at 3.0 V, 5.81 MHz at 5.5 V
     - 4.40 MHz, ss_hot 5.5 V
   * - bandwidth ratio, 3.0 V
     - at most 1.4
     - 1.082
     - 1.186, ss_cold
   * - phase margin, worst common mode
     - at least 55 deg
     - 72.5 deg at 3.0 V, 70.6 deg at 5.5 V
     - 62.6 deg, ff_hot 5.5 V
   * - offset sigma at 0.3 V
     - at most 3 mV
     - 2.02 mV
     - 2.08 mV, ss_cold
   * - offset sigma at VDD/2
     - at most 3 mV
     - 1.76 mV
     - 1.82 mV, ss_hot
   * - offset sigma at VDD - 0.3 V
     - at most 3 mV
     - 1.80 mV
     - 1.95 mV, ss_hot
   * - wake-up to 0.1 %
     - at most 10 us
     - 3.12 us
     - 4.06 us, ff_hot
   * - supply current, 3.3 V, 27 C
     - at most 400 uA
     - 362 uA
     - (tt only)
   * - power-down current, 5.5 V, 125 C
     - at most 1 uA
     - 0.042 uA
     - 0.043 uA, ff
   * - buffer error, 0.5 V to VDD - 0.5 V
     - at most 5 mV
     - 0.43 mV
     - 1.22 mV, ff_hot
   * - bandwidth ratio, 30 samples (own row)
     - at most 1.4
     - (ss_hot only)
     - 1.214, ss_hot 3.0 V
   * - phase margin, IBIAS 1.6 uA, 10 samples (own row)
     - at least 55 deg
     - (ff_hot only)
     - 59.7 deg, ff_hot 5.5 V
   * - bandwidth, IBIAS 1.6 uA (own row)
     - at least 3 MHz
     - (ss_hot only)
     - 3.86 MHz, ss_hot 3.0 V
   * - OUT departure through wake-up (own row)
     - at most 100 mV
     - 48.2 mV
     - 77.6 mV, ff_hot
   * - start-up from a VDD ramp (own row)
     - at most 10 us
     - 3.05 us
     - 3.96 us, ff_hot
   * - OUT departure after the VDD ramp (own row)
     - at most 250 mV
     - 67.2 mV
     - 144 mV, ff_hot
   * - top-source current over the largest boosted tail (own row)
     - at least 1
     - 1.44 at 3.0 V, 1.21 at 5.5 V
     - 1.186, ff_hot 5.5 V
   * - model bandwidth agreement
     - at most 10 %
     - 9.87 % (3.3 V)
     - (tt only)
   * - open-loop gain (stretch)
     - at least 90 dB
     - 100.2 dB at 3.0 V
     - 97.2 dB, ff_hot 3.0 V
   * - bandwidth ratio (stretch)
     - at most 1.2
     - 1.082
     - 1.186, ss_cold 3.0 V

The figures come from ``signoff sim signoff/sibrail.toml ac offset wakeup
supply buffer startup fold model`` on the extraction, the simulations of the
sign-off run.

3.3 Characterisation
--------------------

The parameters below are those that users compare across opamp IP. They
come from the plain decks of ``benches/datasheet/`` and the sign-off decks,
run by ``make datasheet`` through ``benches/datasheet.toml`` at the five
corners on the extraction, except the noise, which is an estimate from
``.noise`` on the schematic. Full-power bandwidth is SR / (2 pi Vpeak), with
SR the slower slew rate and Vpeak = (VOH - VOL) / 2. Slew rates are taken
between 20 % and 80 % of a step from 0.5 V to VDD - 0.5 V and back, in
unity gain through 1 kOhm. Rejection is read at 1 Hz for DC.

.. list-table:: Characterisation (make datasheet)
   :header-rows: 1
   :widths: 40 12 12 20 16

   * - parameter
     - typical
     - worst
     - worst corner
     - netlist
   * - supply current, enabled, 3.0 V
     - 360.3 uA
     - 375.3 uA
     - ff_cold at 3.0 V
     - extracted
   * - supply current, enabled, 3.3 V
     - 361.5 uA
     - 376.7 uA
     - ff_cold at 3.3 V
     - extracted
   * - supply current, enabled, 4.0 V
     - 363.9 uA
     - 379.2 uA
     - ff_cold at 4.0 V
     - extracted
   * - supply current, enabled, 5.0 V
     - 368.7 uA
     - 384.5 uA
     - ff_cold at 5.0 V
     - extracted
   * - supply current, enabled, 5.5 V
     - 374.5 uA
     - 390.6 uA
     - ff_cold
     - extracted
   * - supply current, EN low, 3.0 V to 5.5 V
     - 0.028 uA
     - 0.043 uA
     - ff_hot at 5.5 V
     - extracted
   * - open-loop DC gain, worst common mode
     - 101.2 dB
     - 98.3 dB
     - ff_hot
     - extracted
   * - unity-gain bandwidth, worst common mode
     - 6.14 MHz
     - 4.44 MHz
     - ss_hot
     - extracted
   * - phase margin, worst common mode
     - 72.1 deg
     - 62.6 deg
     - ff_hot
     - extracted
   * - gain margin, worst common mode
     - 16.9 dB
     - 13.9 dB
     - ss_cold
     - extracted
   * - output high, VDD - VOH
     - 33.3 mV
     - 47.5 mV
     - ss_hot
     - extracted
   * - output low, VOL
     - 23.0 mV
     - 47.7 mV
     - ff_hot
     - extracted
   * - slew rate, rising
     - 11.7 V/us
     - 9.8 V/us
     - ff_hot
     - extracted
   * - slew rate, falling
     - 7.0 V/us
     - 6.8 V/us
     - ss_cold
     - extracted
   * - full-power bandwidth
     - 686 kHz
     - 569 kHz
     - ff_hot
     - extracted
   * - systematic offset at VDD/2, no mismatch
     - -0.20 mV
     - -0.73 mV
     - ff_hot
     - extracted
   * - offset sigma at VDD/2, 300 samples
     - 1.98 mV
     - (tt only)
     -
     - extracted
   * - CMRR, DC
     - 98.6 dB
     - 84.6 dB
     - ff_cold
     - extracted
   * - CMRR, 100 kHz
     - 69.1 dB
     - 65.4 dB
     - ss_hot
     - extracted
   * - PSRR from VDD, DC
     - 73.9 dB
     - 70.8 dB
     - ss_cold
     - extracted
   * - PSRR from VDD, 100 kHz
     - 35.1 dB
     - 32.5 dB
     - ss_hot
     - extracted
   * - PSRR from VSS, DC
     - 74.6 dB
     - 71.1 dB
     - ss_cold
     - extracted
   * - PSRR from VSS, 100 kHz
     - 57.6 dB
     - 55.7 dB
     - ss_hot
     - extracted
   * - input noise density, 1 kHz (estimate)
     - 147 nV/rtHz
     - 169 nV/rtHz
     - ss_hot
     - schematic
   * - input noise density, 10 kHz (estimate)
     - 72.5 nV/rtHz
     - 88.3 nV/rtHz
     - ss_hot
     - schematic
   * - EN threshold of the supply current, rising, 3.0 V
     - 1.38 V
     - 1.44 V
     - ss_hot
     - extracted
   * - EN threshold of the supply current, falling, 3.0 V
     - 1.37 V
     - 1.32 V
     - ff_cold
     - extracted
   * - EN threshold of the supply current, rising, 5.5 V
     - 1.35 V
     - 1.47 V
     - ss_hot
     - extracted
   * - EN threshold of the supply current, falling, 5.5 V
     - 1.35 V
     - 1.25 V
     - ff_cold
     - extracted
   * - wake-up to 0.1 %
     - 3.12 us
     - 4.06 us
     - ff_hot
     - extracted
   * - common-mode input range
     - 0 V to VDD
     - 0 V to VDD
     - every corner
     - extracted
   * - area
     - 79,863 um2
     -
     -
     - drawn

The common-mode range is that of the ac bench, which sweeps the common mode
from 0 V to VDD in 101 steps at every corner and meets the bandwidth and
phase-margin rows at each step. The noise estimate comes from ``.noise`` on
the schematic, because the extraction adds only capacitance. Each run of the
noise deck also simulates a lone res_high_po of the Rz size and prints its
noise over 4kTR, which is 1.000 at every corner, so the poly resistors make
their thermal noise. Some devices that are fully on, such as switches and logic
in the bias block, get negative thermal noise from the PDK's model. They
remove at most 0.005 ppm of the output noise power, so the estimate stands.

Supply rejection is the open-loop differential gain over the gain from a
supply pin to OUT, with the inputs held at VDD/2 by the ac bench's servo. The
table gives both at tt (``make datasheet-curves``, rejection deck).

.. list-table:: Supply rejection at tt, extracted (make datasheet-curves)
   :header-rows: 1

   * - frequency
     - PSRR from VDD
     - PSRR from VSS
   * - 1 Hz
     - 73.9 dB
     - 74.6 dB
   * - 1 kHz
     - 71.4 dB
     - 74.5 dB
   * - 10 kHz
     - 55.1 dB
     - 72.8 dB
   * - 100 kHz
     - 35.1 dB
     - 57.6 dB

The rejection of VDD falls as the bandwidth over frequency from about 1 kHz,
and follows the open-loop gain from there (the rejection curve). Above the
dominant pole, Cc ties the PMOS driver's gate (OUT1) to OUT, so a ripple on
VDD appears across the driver's source and gate, and reaches OUT with a gain
near one. A cascoded Miller connection into the fold would remove the path,
but the specification fixes Miller compensation with a nulling resistor. The
rejection of VSS stays above 72 dB up to 10 kHz.

The phase margin falls as the load capacitance rises, since the load sets the
output stage's pole. The table gives the open-loop phase margin and the unity-gain
buffer's overshoot with 10 pF to 100 pF, each in parallel with 50 kOhm to
VDD/2, at tt and ff_hot. The phase margin is taken with the servo holding OUT
at VDD/2 and the common mode at VDD/2. The overshoot is that of a 50 mV step
about VDD/2 with 1 ns edges through 1 kOhm, past the level to which OUT
settles, and is the larger of the rising and falling steps.

.. list-table:: Load capacitance, extracted (make datasheet-curves)
   :header-rows: 1

   * - load
     - phase margin, tt 3.3 V
     - overshoot, tt 3.3 V
     - phase margin, ff_hot 5.5 V
     - overshoot, ff_hot 5.5 V
   * - 10 pF
     - 76.0 deg
     - 1.3 %
     - 67.3 deg
     - 9.4 %
   * - 22 pF
     - 60.5 deg
     - 15.1 %
     - 52.6 deg
     - 23.5 %
   * - 47 pF
     - 44.8 deg
     - 29.3 %
     - 37.4 deg
     - 38.8 %
   * - 100 pF
     - 31.9 deg
     - 43.0 %
     - 25.6 deg
     - 52.5 %

The largest load for a given phase margin is interpolated between the loads
on either side, with the margin linear in the logarithm of the load.

.. list-table:: Largest load capacitance, extracted (make datasheet-curves)
   :header-rows: 1

   * - phase margin
     - tt, 3.3 V
     - ff_hot, 5.5 V
   * - 45 deg
     - 46.5 pF
     - 32.2 pF
   * - 55 deg
     - 28.7 pF
     - 19.3 pF

A load of up to 19.3 pF therefore keeps 55 degrees of margin on the
differential open-loop gain at both corners, and one of up to 32 pF keeps
45 degrees. A unity-gain follower closes its loop through INN alone, which
adds the common-mode path through the bottom mirror, so the follower's own
loop has less margin than these figures and reaches 55 degrees at a smaller
load. The overshoot columns are those of the follower itself.

In a unity-gain buffer, OUT sits at the input common mode, and the load
draws its current from the output stage. The table gives the open-loop phase
margin with the servo holding OUT at the common mode (the buffer use) at
ff_hot, 5.5 V, where the margin is least, with the rated load and IBIAS at
2 uA and 20 % low.

.. list-table:: Phase margin in buffer use, ff_hot 5.5 V, extracted (make datasheet-curves)
   :header-rows: 1

   * - IBIAS
     - OUT at 0.5 V
     - OUT at VDD/2
     - OUT at VDD - 0.5 V
   * - 2.0 uA
     - 64.5 deg
     - 67.3 deg
     - 64.9 deg
   * - 1.6 uA
     - 59.9 deg
     - 65.1 deg
     - 62.7 deg

At the ends of the output range the margin is 2.4 to 5.2 degrees under that
with OUT at VDD/2, because the load current and the output level move the
output stage's operating point.

3.4 Model against transistors
-----------------------------

The Verilog-A model takes its parameters from the four blocks simulated at
the corner (section 5.5). The table compares the model with the extracted
amplifier at tt on the sign-off benches. The model column comes from ``make
model-benches``, which fits the model at tt and runs ``benches/modelled.toml``
(the ac, offset, wakeup, supply and buffer decks on the model). The
transistor column comes from ``make datasheet`` and ``signoff run``. None of
these comparisons is a row except the bandwidth agreement.

.. list-table:: Model and extracted transistors at tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - model
     - transistors, extracted
     - difference
   * - largest bandwidth error across common mode (row, at most 10 %)
     - 9.87 %
     -
     -
   * - unity-gain bandwidth, worst common mode
     - 5.94 MHz
     - 6.14 MHz
     - -3.2 %
   * - phase margin, worst common mode
     - 75.2 deg
     - 72.1 deg
     - +3.1 deg
   * - open-loop DC gain, worst common mode
     - 103.9 dB
     - 101.2 dB
     - +2.7 dB
   * - systematic offset at VDD/2
     - -0.205 mV
     - -0.204 mV
     - -0.001 mV
   * - wake-up to 0.1 %
     - 3.65 us
     - 3.12 us
     - +0.53 us
   * - supply current
     - 361.7 uA
     - 361.5 uA
     - +0.2 uA
   * - buffer error over the triangle
     - 0.42 mV
     - 0.43 mV
     - -0.01 mV

The model bench was also run at each corner, at the corner's own supply, with
the model fitted at that corner (``make bandwidth-curve``). Only tt is a row.
The bandwidth error is largest at ss_cold, 18.5 %, and is 11.6 % at ss_hot,
above the 10 % of the tt row: the sense pairs are
drawn wider than a quarter of their main pairs, so each fades after its main
pair, and the model, which sets each mid-range tail to its rail current over
four and fades the sense share with the main pair, misses the shape of the
transitions. The model's open-loop gain is high at every corner, because the
fold's output resistance is fitted at VDD/2, where it is highest.

.. list-table:: Model against extracted transistors at each corner (make bandwidth-curve)
   :header-rows: 1

   * - corner
     - bandwidth error, largest
     - phase margin error, largest
     - worst bandwidth, model and transistors
     - worst gain, model and transistors
   * - tt, 3.3 V
     - 9.9 %
     - 5.1 deg
     - 5.94, 6.14 MHz
     - 103.9, 101.2 dB
   * - ss_cold, 3.0 V
     - 18.5 %
     - 7.0 deg
     - 6.46, 7.55 MHz
     - 102.9, 100.7 dB
   * - ss_hot, 3.0 V
     - 11.6 %
     - 4.8 deg
     - 4.21, 4.44 MHz
     - 101.4, 98.5 dB
   * - ff_cold, 5.5 V
     - 10.0 %
     - 4.8 deg
     - 8.06, 7.48 MHz
     - 104.5, 102.0 dB
   * - ff_hot, 5.5 V
     - 8.6 %
     - 4.5 deg
     - 4.73, 4.96 MHz
     - 100.1, 98.3 dB

The planted fault ``boost_mirror_one_to_two`` draws the PMOS boost mirror 1:2.
Because the model holds the drawn 1:3 ratio, its bandwidth error at tt rises
from 9.9 % to 18.0 % (model bench on a patched copy), and the row fails.

4. Typical curves
=================

Each curve is drawn by a committed script from the run named below it.

.. figure:: open_loop.png

   Open-loop gain and phase at mid common mode, tt, extracted (``make
   datasheet``, ac bench).

.. figure:: bandwidth.png

   Unity-gain bandwidth and phase margin against common mode at every corner,
   each at its own supply: the extracted amplifier solid, the model dashed,
   each fitted at its corner (``make bandwidth-curve``, model bench).

.. figure:: input_tail.png

   Tail currents and the total gm of the input stage against common mode, at
   tt and at the narrowest overlap (ss, -40 C, 3.0 V), extracted input stage
   with ideal bias (``make tail-sweep``).

.. figure:: offset_histogram.png

   Input offset at VDD/2 over 300 mismatch samples, tt, extracted (``make
   datasheet``, offset bench).

.. figure:: wakeup.png

   EN, OUT and supply current through a wake-up, tt, extracted (``make
   datasheet``, wakeup bench).

.. figure:: step.png

   Large-signal step in both directions, unity gain, tt, extracted (``make
   datasheet``, slew deck).

.. figure:: load.png

   Open-loop phase margin with OUT held at VDD/2, and the unity-gain buffer's
   overshoot on a 50 mV step, against load capacitance in parallel with
   50 kOhm, at tt and ff_hot, extracted. The crosses mark the largest load
   for 45 and 55 degrees (``make datasheet-curves``, load_margin and
   load_step decks).

.. figure:: rejection.png

   Rejection of VDD and of VSS, CMRR and the open-loop gain against
   frequency at VDD/2, tt, extracted (``make datasheet-curves``, rejection
   deck). Above about 1 kHz the rejection of VDD follows the open-loop gain.

.. figure:: crossover.png

   Crossover-distortion record of the model (``make crossover``): each fit
   on a 1 kHz and a 20 kHz sine, and the tt fit against the extracted
   transistors on the buffer bench's triangle.

.. figure:: layout.png

   The drawn amplifier (``make layout-picture``).

5. Application notes
====================

5.1 Power-down and wake-up
--------------------------

With EN low, every bias line is pulled to its rail, so every branch stops.
The output stage's driver and sink sit on their own drain node, which a
switch joins to OUT only while the amplifier is released, so OUT is high
impedance and the load holds it. The supply current is leakage alone,
0.043 uA at 5.5 V and 125 C at worst on the extraction. At EN falling the
output switch opens first and the bias lines follow 43 to 57 ns later, so
OUT moves by at most 31 mV as the amplifier turns off.

When EN rises, the bias settles, and the driver and sink take their
currents on the drain node while the driver is held as a diode, so its gate
already sits at its operating voltage. A delay in the bias block (ENI)
holds the release until VBP and VBN have settled, then the compensation
branch closes and the output switch joins the drain node to OUT. OUT leaves
its final value by at most 78 mV during the wake-up and is within 0.1 % of
it 3.02 to 4.06 us after EN (extraction, every corner, wake-up bench).
IBIAS is held at VSS while EN is low, so any capacitance on the pin must be
recharged by the bias current at wake-up, and it lengthens the wake-up. With
EN low for 100 ns or for 2 us, OUT was back within 0.1 % after 2.75 to
4.02 us and left its final value by at most 81 mV (extraction, ss_cold and
ff_hot, SIBRAIL corners and mismatch record, section 2.6). The same release
works at power-up with EN tied to VDD. In the start-up bench VDD, the load's
VDD/2, the input and IBIAS ramp together from 0 V over 1 us, and OUT is
within 0.1 % of its final value 3.96 us at worst after VDD passes half its
final value, and at most 144 mV from it once the supply is up.

5.2 Rated load and large signals
--------------------------------

The rows hold for 50 kOhm to VDD/2 in parallel with 10 pF. The output stage is
class A with a 197 uA sink at tt. The output falls at 6.8 to 7.0 V/us and
rises at 9.8 to 11.7 V/us into 10 pF (make datasheet). In a large falling step
the output drops fast through its first volt and recovers by about 0.15 V
near 0.1 us at tt (the step curve), while the driver turns back on, and then
slews. A load resistance under 50 kOhm raises VOL, since the sink must carry
the load current at VOL. A larger capacitive load lowers the phase margin,
which is 62.6 degrees at worst with 10 pF. A load of more than 19.3 pF takes
the differential open-loop gain's margin under 55 degrees at ff_hot, and
one of more than 32 pF under 45 degrees (section 3.3). A follower's own
loop, through INN, has less margin, so in a follower these loads are
smaller.

5.3 Bias current
----------------

Every current of the amplifier is a copy of IBIAS, so bandwidth, slew rate
and supply current scale with it. The amplifier was run with IBIAS 20 % off
(1.6 uA and 2.4 uA) at ss_hot, 3.0 V, and ff_hot, 5.5 V, on the extraction,
and every row held (SIBRAIL corners and mismatch record, section 2.2). The
lowest figure was the phase margin at ff_hot with 1.6 uA. Over 10 mismatch
samples it is 59.7 degrees on the present extraction, which is a row of the
sign-off (``signoff sim signoff/sibrail.toml ac``). The source must be a current
source into IBIAS, since the pin is a diode-connected NMOS to VSS.

5.4 The EN input
----------------

SIBRAIL contains no logic. EN is a CMOS-level input to an inverter and to
the NOR gates that release the bias switches and the output stage, in the
bias block, all referred to VDD. EN must be driven to VDD, with the CMOS
levels of the pin table referred to VDD and VSS. EN driven from 1.8 V or
2.5 V logic at 5.5 V fails: the bias turns on, but ENI stays low, so the
output stage is never released and OUT stays where the load holds it,
while the enable gates draw extra supply current.

The thresholds of section 3.3 are those of the supply current, not of the
output's release. The supply current turns on and off at 1.38 V at 3.0 V
and 1.35 V at 5.5 V at tt, and at 1.25 V to 1.47 V over the corners and
both supplies. The measured gap between the rising and falling thresholds,
under 25 mV, comes from the ramp's movement during the wake-up delay, so
the input has no hysteresis to speak of. Because there is no logic, no
logic testbench, reset test or OpenROAD flow applies to the macro. A
floating EN may leave the bias half on.

5.5 Behavioural model
---------------------

``model/sibrail.va`` is a Verilog-A module ``sibrail (INP, INN, OUT, EN,
IBIAS, VDD, VSS)`` for OpenVAF. It has no events: EN acts through a smooth
(tanh) function of its voltage, and the bias settling and the output release
are continuous first-order states. Its equations follow the circuit: the
gm of each pair from its tail current, each tail boosted by the drawn 1:3
ratio as the other pair's sense share fades, each pair limited to its tail
current (slew), the fold's output resistance, its mirror and fold poles and
a feedforward zero, Cc with Rz, the output stage's square-law driver against
its sink with their saturation near the rails, the systematic offset across
common mode, the supply current, and every current following IBIAS.

The model bench (``signoff sim signoff/sibrail.toml model --corner CORNER``)
simulates the four blocks of the extraction at the corner, fits the
parameters, writes them to ``sibrail_fit.spice`` and ``sibrail_model.spice``
(a ``sibrail`` subcircuit around the model) in its run folder, compiles the
model with ``openvaf`` and runs it and the extracted amplifier through the ac
bench's sweep. Load the compiled model with ``pre_osdi`` in a ``.control``
block, or with ``[spice] osdi`` under ``signoff``. The model is fitted at
one corner and one supply, and is meant for that corner.

The model is fast enough for records that the transistors cannot afford. The
crossover-distortion record (``make crossover``) fits the model at tt, ss_hot
and ff_cold, each at 3.0 V and 5.5 V, and runs it as a unity-gain buffer with
the rated load on a sine from 0.5 V to VDD - 0.5 V, through both transition
regions of the input stage, at 1 kHz and at 20 kHz. The last eight cycles
are taken at 1024 points a cycle with a rectangular window, and the THD takes
harmonics 2 to 10. The error at a level is the mean of the rising and falling
crossings, so the loop's lag drops out of it, while the largest error keeps
the lag. Every run of the record gave its figures.

.. list-table:: Crossover-distortion record, model (make crossover)
   :header-rows: 1

   * - fit
     - sine
     - largest OUT - IN
     - OUT - IN at 1.2 V
     - OUT - IN at VDD - 1.4 V
     - THD
   * - tt, 3.0 V
     - 1 kHz
     - 0.315 mV
     - +0.146 mV
     - +0.143 mV
     - -100.1 dB
   * - tt, 3.0 V
     - 20 kHz
     - 3.582 mV
     - +0.149 mV
     - +0.141 mV
     - -83.8 dB
   * - tt, 5.5 V
     - 1 kHz
     - 0.936 mV
     - +0.610 mV
     - +0.588 mV
     - -88.7 dB
   * - tt, 5.5 V
     - 20 kHz
     - 7.345 mV
     - +0.618 mV
     - +0.577 mV
     - -81.0 dB
   * - ss_hot, 3.0 V
     - 1 kHz
     - 0.433 mV
     - +0.203 mV
     - +0.199 mV
     - -100.6 dB
   * - ss_hot, 3.0 V
     - 20 kHz
     - 4.862 mV
     - +0.210 mV
     - +0.197 mV
     - -83.0 dB
   * - ss_hot, 5.5 V
     - 1 kHz
     - 1.441 mV
     - +1.008 mV
     - +0.970 mV
     - -90.6 dB
   * - ss_hot, 5.5 V
     - 20 kHz
     - 10.222 mV
     - +1.016 mV
     - +0.948 mV
     - -75.9 dB
   * - ff_cold, 3.0 V
     - 1 kHz
     - 0.286 mV
     - +0.143 mV
     - +0.140 mV
     - -98.8 dB
   * - ff_cold, 3.0 V
     - 20 kHz
     - 2.711 mV
     - +0.146 mV
     - +0.139 mV
     - -79.8 dB
   * - ff_cold, 5.5 V
     - 1 kHz
     - 0.959 mV
     - +0.675 mV
     - +0.653 mV
     - -87.3 dB
   * - ff_cold, 5.5 V
     - 20 kHz
     - 5.646 mV
     - +0.679 mV
     - +0.646 mV
     - -81.1 dB

The model shows no crossover step beyond its systematic offset: the error at
the two transition levels differs by under 0.08 mV and sits at minus the
fitted mid-range offset. The larger errors at 20 kHz are the loop's lag, not
distortion. The THD is -76 to -101 dB.

One case is held against the transistors. The model fitted at tt, 3.3 V, runs
the buffer bench's triangle (0.5 V to VDD - 0.5 V and back over 800 us), and
the transistors' buffer bench runs the same triangle on the extraction. The
largest error is 0.43 mV for the model and for the transistors, and the two
error curves differ by at most 0.11 mV (the right half of the record's
figure). The difference sits at the two transitions, near 0.9 V and 2.15 V,
where the transistors' rising and falling branches close in by up to 0.1 mV
for a moment while the surviving tail takes over, and the model's do not. The
static error at both levels agrees within 0.01 mV.

6. Verification
===============

6.1 Runs
--------

The table lists every run behind the figures of this datasheet.

.. list-table:: Runs
   :header-rows: 1
   :widths: 30 40 30

   * - run
     - corners and samples
     - netlist
   * - ``signoff run signoff/sibrail.toml`` (CI)
     - every row at its corners; offsets with 30 samples at each of the five
       corners; the bandwidth ratio with 30 samples at ss_hot, 3.0 V; the
       model agreement at tt; the fold bench at 3.0 V and 5.5 V; five
       planted circuit faults
     - extracted
   * - ``signoff run signoff/sibrail_layout.toml`` (CI)
     - DRC (KLayout and Magic) and LVS of each block and of the amplifier,
       the buffer row at tt, ss_cold and ff_hot, one planted layout fault
     - drawn and extracted
   * - ``make datasheet``
     - the characterisation decks at the five corners, supply current at five
       supplies, EN thresholds at 3.0 V and 5.5 V, 300 offset samples at tt
     - extracted (noise on the schematic)
   * - ``make model-benches``
     - model fitted at tt, sign-off decks on the model
     - model
   * - ``make datasheet-curves`` (also run by ``make datasheet``)
     - load_margin and load_step decks with 10, 22, 47 and 100 pF at tt and
       ff_hot; buffer_margin deck at ff_hot with IBIAS 2 uA and 1.6 uA;
       rejection deck at tt
     - extracted (``SCHEMATIC=1`` for the schematic)
   * - ``make bandwidth-curve``
     - model bench at the five corners
     - extracted and model
   * - ``make crossover``
     - model at tt, ss_hot and ff_cold parameters, 3.0 V and 5.5 V, 1 kHz and
       20 kHz; one case against the transistors' buffer bench at tt
     - model and extracted
   * - ``make crossings``, 300-sample offset at ss_cold
     - corner crossings, skewed processes, passives against transistors,
       IBIAS 20 % off, EN pulses, start-up, the fold bench (SIBRAIL corners
       and mismatch record)
     - extracted (the offset run on an earlier drawing)
   * - ``make headroom-table``
     - fold margins at the five corners with IBIAS at 1.6, 2 and 2.4 uA
     - schematic

6.2 Not run
-----------

The noise is an estimate from ``.noise`` on the schematic, and no transient
noise was run. The load capacitance was swept at tt and ff_hot only, and the
buffer-use margin was taken at ff_hot only. The offset over 300 samples
was run at tt and ss_cold only, the ss_cold run on an earlier drawing. The
model was compared with the transistors on bandwidth across common mode at
the five corners and on the other figures of section 3.4 at tt alone. The
extraction is of capacitance only, so wire resistance is not simulated.

6.3 Open items
--------------

Every row of the specification is met, the two stretch rows included. Two
targets of the design stand on the pending list. The bandwidth ratio at
5.5 V is over 1.2 at four corners (1.299 at ss_cold on the extraction),
because the PMOS tails see the supply on their drains and the mid-range
tails move by up to 30 % from It at the fast corners. Cascoded tails bring
the ratio under 1.19 at every corner on the schematic, but lose their
operating point at ss_cold, 3.0 V, with IBIAS at 1.6 uA and a common mode
of VDD, so they were not drawn. The attempts are in the SIBRAIL design
failures, 2.10.

6.4 Planted faults
------------------

Each planted fault is a slip that a designer could make, applied as a patch
to a copy of the project. ``signoff run`` must see each one fail its row.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 26 50 24

   * - fault
     - slip
     - row that must fail
   * - crossed_top_nets
     - TOP1 and TOP2 crossed between the input stage and the fold in the top
       cell
     - buffer at tt
   * - short_release_sink
     - the ENI delay's pull-down drawn with L=4 instead of L=16, so the
       output stage is never released
     - wake-up
   * - one_edge_release
     - the earlier output stage, which let go of OUT1 and turned on the
       sink in one instant
     - wake-up disturbance
   * - startup_cap_to_vdd
     - the ENI delay capacitor drawn to VDD instead of VSS
     - start-up disturbance
   * - boost_mirror_one_to_two
     - the PMOS boost mirror drawn 1:2 instead of 1:3
     - model bandwidth agreement
   * - mim_off_cz
     - one MIM unit of Cc left off CZ in the layout
     - LVS
