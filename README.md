# SIBRAIL

SIBRAIL is a rail-to-rail-input operational amplifier hard macro for low-voltage
mixed-signal chips in SKY130, built from the PDK's 5 V g5v0d10v5 devices. It
runs from 3.0 V to 5.5 V and -40 C to 125 C, accepts a common mode from 0 V to
VDD with a near-constant unity-gain bandwidth, and has a power-down input with
a specified wake-up. The circuit is first-cut transistors, simulated as a
schematic. It is not drawn yet.

## 1 Block diagram

A complementary input stage feeds a folded-cascode summing stage, which drives
a Miller-compensated class-A output stage. A cascode bias generator, fed 2 uA
from outside, biases every block and turns the amplifier off when EN is low.

```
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
            | OUT1 clamp and sink switch, released by ENI       |
            +---------------------------------------------------+
  IBIAS --->+------------------ sibrail_bias -------------------+
  EN ------>| 2 uA mirror, cascode bias, enable, ENI release    |---> VBN VBNC VBP VBPC ENI
            +---------------------------------------------------+
```

Each main pair has a quarter-scale sense pair of the same type, whose tail is
biased from its own diode at the main tail's current density. The sense current,
mirrored 1:3, is taken from the reference of the other pair's 1:4 tail mirror.
Both tails carry It (8 uA) in the middle of the range, and the surviving tail
carries 4 It near either rail, which doubles its gm in strong inversion. The
concept follows "Operational Amplifiers part 3: rail to rail input" (figure 2).

## 2 Results

The table below gives every row of the specification at the typical corner
(3.3 V and 27 C, with the supply named where the row is taken at 3.0 V and
5.5 V), from `make`, and the worst corner from `signoff run
signoff/sibrail.toml` over the five corners. All figures are from the
schematic, with estimated wire loads. None is from an extracted layout or from
the model.

| row | limit | tt (schematic) | worst corner (schematic) |
|---|---|---|---|
| ugb_min | at least 3 MHz | 5.93 MHz at 3.0 V, 5.61 MHz at 5.5 V | 4.16 MHz, ss_hot 3.0 V |
| ugb_ratio | at most 1.4 | 1.115 at 3.0 V | 1.217, ss_hot 3.0 V |
| phase_margin | at least 55 deg | 70.8 deg at 3.0 V, 71.2 deg at 5.5 V | 61.2 deg, ff_hot 3.0 V |
| offset_low, sigma of 30 | at most 3 mV | 2.45 mV | 2.54 mV, ss_cold |
| offset_mid, sigma of 30 | at most 3 mV | 2.08 mV | 2.41 mV, ff_hot |
| offset_high, sigma of 30 | at most 3 mV | 2.10 mV | 2.24 mV, ss_hot |
| wakeup | at most 10 us | 1.83 us | 2.14 us, ff_hot |
| idd | at most 400 uA | 263 uA | (tt only) |
| ipd, 5.5 V and 125 C | at most 1 uA | 0.0074 uA | 0.015 uA, ff |
| buffer_tt, buffer | at most 5 mV | 0.59 mV | 3.30 mV, ff_hot |
| model_ugb | at most 10 % | not built | not built |
| aol_stretch (stretch) | at least 90 dB | 92.8 dB at 3.0 V | 76.9 dB, ff_hot 5.5 V (missed) |
| ugb_ratio_stretch (stretch) | at most 1.2 | 1.115 | 1.217, ss_hot 3.0 V (missed) |

The bandwidth and phase margin against common mode at tt, from the ac bench of
`make`:

![Unity-gain bandwidth and phase margin against common mode](doc/ugb_vs_cm.png)

The tail currents and the total gm of the input stage alone, from `make
tail-sweep`, show the boost taking over where each main tail leaves saturation,
at tt and at the narrowest overlap (ss, -40 C, 3.0 V):

![Tail currents and gm against common mode](doc/input_tail.png)

## 3 Budgets

The architecture's budgets were design targets from hand calculation. The table
sets each beside its simulated value at tt, 3.3 V, 27 C, from `make block
DECK=budget CORNER=tt` (operating point, schematic) unless another run is named.

| item | budget | simulated |
|---|---|---|
| It, each tail in the middle of the range | 8 uA | 7.5 uA PMOS, 10.3 uA NMOS |
| boosted tail at 0.3 V and VDD - 0.3 V | 32 uA | 33.7 uA PMOS, 33.9 uA NMOS |
| IF, each top source | 40 uA | 39.6 uA |
| bottom mirror at 0.3 V | 56 uA | 56.4 uA |
| gm/ID of the input devices at It | near 10 per volt | 10.5 PMOS, 9.3 NMOS |
| PMOS pair W/L over NMOS pair W/L | near 2.9 | 2.45 (gm 39.5 uS against 47.7 uS per pair) |
| output sink | 120 uA | 113 uA |
| gm_out | 1.2 mS | 1.40 mS |
| C1 at OUT1 | under 0.3 pF | 0.10 pF (device capacitances and 15 fF of wire) |
| Cc | 2 pF | 2.0 pF, two MIM units of 22.2 um by 22.2 um |
| Rz | near 6 kOhm | res_high_po 1.41 um by 26 um, about 6 kOhm |
| bias block current | 30 uA | 27.0 uA |
| input stage current | 52 uA | 43.9 uA |
| fold current | 80 uA | 79.1 uA |
| total supply current | 282 uA | 263 uA |
| bandwidth, middle of the range | 6.4 MHz | 6.2 MHz at 3.0 V, 5.8 MHz at 5.5 V (ac bench, `make`) |
| phase margin, typical | 62 deg | 70.8 deg (ac bench, `make`) |
| offset sigma at 0.3 V | 2.1 mV | 2.45 mV (offset bench, 30 samples, `make`) |
| wake-up | 5 us | 1.83 us (wakeup bench, `make`) |
| power-down current, 5.5 V and 125 C | 0.3 uA | 0.0074 uA (supply bench, `make`) |

## 4 Set-up and use

Two commands set up and check the project on a fresh machine:

```
make          # simulate the amplifier at tt and print its table of results
make check    # pytest, then signoff run on each configuration in signoff/
```

The project needs these tools on the machine: ngspice 45, the SKY130 PDK under
`$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with `venv`, GNU make, and
`signoff`, the sign-off command that judges every row. `make` installs the
Python packages of `requirements.txt` into `.venv`. The measurement code reads
ngspice raw files with spicelib's `RawRead`, and wraps every way it can fail into
one error. `.ci/run` installs what it uses and runs `make check`.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything failing stands on the pending list,
`signoff/pending`, which `make check` prints. At present the model bench,
the layout, the model, the crossover-distortion record, the datasheet and two
planted faults are not built, and two stretch rows are missed.

Other targets are `make tail-sweep`, `make bandwidth-curve` (the two plots
above) and `make block DECK=<deck> CORNER=<corner> [VDD=<volts>]`, which runs a
block deck from `benches/blocks/` at one corner outside the sign-off.

## 5 Files

The project is laid out as follows.

| path | content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `sibrail.spice` with the wire loads |
| `benches/` | the sign-off benches (ac, offset, wakeup, supply, buffer) and their fixture |
| `benches/blocks/` | block decks run with `make block` |
| `measure/` | the measurement code, called by each bench after its run, and the plots |
| `tests/` | pytest cases, with their ngspice inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and the plots |
