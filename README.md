# SIBRAIL

SIBRAIL is a rail-to-rail-input operational amplifier hard macro for low-voltage
mixed-signal chips in SKY130, built from the PDK's 5 V g5v0d10v5 devices. It
runs from 3.0 V to 5.5 V and -40 C to 125 C, accepts a common mode from 0 V to
VDD with a near-constant unity-gain bandwidth, and has a power-down input with
a specified wake-up. The amplifier is drawn in SKY130 by klayout.db scripts, is
DRC clean in KLayout and Magic and LVS clean, and every locked row is met on
its extraction at every corner. The output wakes and powers down without
disturbing the load: OUT stays within 80 mV of its final value through
wake-up at every corner, with IBIAS from a source that puts no capacitance
on the pin. A Verilog-A model, fitted from the blocks at each
corner, agrees with the extracted amplifier's bandwidth across common mode
within 9.9 % at tt. The datasheet is `doc/datasheet.rst`.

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
            | output switch and driver diode, released by ENI   |
            +---------------------------------------------------+
  IBIAS --->+------------------ sibrail_bias -------------------+
  EN ------>| 2 uA mirror, cascode bias, enable, ENI release    |---> VBN VBNC VBP VBPC ENI
            +---------------------------------------------------+
```

Each main pair has a quarter-scale sense pair of the same type, whose tail is
biased from its own diode at the main tail's current density. The sense current,
mirrored 1:3, is taken from the reference of the other pair's 1:4 tail mirror.
Both tails carry It (8 uA) in the middle of the range, and the surviving tail
carries about 4 It near either rail at 3.0 V, which doubles its gm in strong
inversion. At 5.5 V the drain error of the 1:4 tail mirror lifts it to 4.5 to
5.2 It. Each fold branch carries 48 uA, more than the largest boosted tail
at every corner and both supply ends (own row `fold_current`). The concept
follows "Operational Amplifiers part 3: rail to rail input" (figure 2).

## 2 Results

The table gives every row of the specification at the typical corner (3.3 V
and 27 C, with the supply named where the row is taken at 3.0 V and 5.5 V) and
at the worst of the five corners. The extracted columns come from `signoff sim
signoff/sibrail.toml ac offset wakeup supply buffer startup fold model`, the
simulations that `signoff run signoff/sibrail.toml` makes, on the capacitance
extraction of the drawn amplifier (`make layout`, then Magic); `make` prints
its tt figures. The schematic columns come from the same command with
`--schematic`, which no longer carries estimated wire loads. The mismatch
samples of the two netlists are different draws. The model column comes from
`make model-benches`: the model bench fits the Verilog-A model from the four
blocks at tt, 3.3 V, and the same decks then run on the model, which has no
mismatch and is fitted at tt alone. The model_ugb row itself is the model
bench's figure.

| row | limit | tt, schematic | tt, model | tt, extracted | worst, schematic | worst, extracted |
| --- | --- | --- | --- | --- | --- | --- |
| ugb_min | at least 3 MHz | 6.35 MHz at 3.0 V, 6.00 MHz at 5.5 V | 5.94 MHz at 3.3 V | 6.16 MHz at 3.0 V, 5.81 MHz at 5.5 V | 4.52 MHz, ss_hot 5.5 V | 4.40 MHz, ss_hot 5.5 V |
| ugb_ratio | at most 1.4 | 1.075 at 3.0 V | 1.049 at 3.3 V | 1.082 at 3.0 V | 1.169, ss_hot 3.0 V | 1.186, ss_cold 3.0 V |
| phase_margin | at least 55 deg | 73.0 deg at 3.0 V, 71.1 deg at 5.5 V | 75.2 deg at 3.3 V | 72.5 deg at 3.0 V, 70.6 deg at 5.5 V | 63.0 deg, ff_hot 5.5 V | 62.6 deg, ff_hot 5.5 V |
| offset_low, sigma of 30 | at most 3 mV | 2.26 mV | no mismatch (systematic -0.26 mV) | 2.02 mV | 2.34 mV, ss_cold | 2.08 mV, ss_cold |
| offset_mid, sigma of 30 | at most 3 mV | 2.32 mV | no mismatch (systematic -0.21 mV) | 1.76 mV | 2.38 mV, ss_hot | 1.82 mV, ss_hot |
| offset_high, sigma of 30 | at most 3 mV | 2.47 mV | no mismatch (systematic -0.14 mV) | 1.80 mV | 2.66 mV, ss_hot | 1.95 mV, ss_hot |
| wakeup | at most 10 us | 2.90 us | 3.65 us | 3.12 us | 3.81 us, ff_hot | 4.06 us, ff_hot |
| idd | at most 400 uA | 362 uA | 362 uA | 362 uA | (tt only) | (tt only) |
| ipd, 5.5 V and 125 C | at most 1 uA | 0.020 uA | 0.0002 uA at 3.3 V, 27 C (the blocks' leakage at their operating point) | 0.042 uA | 0.043 uA, ff | 0.043 uA, ff |
| buffer_tt, buffer | at most 5 mV | 0.43 mV | 0.42 mV | 0.43 mV | 1.24 mV, ff_hot | 1.22 mV, ff_hot |
| ugb_ratio_mismatch (own), 30 samples | at most 1.4 | (ss_hot only) | (ss_hot only) | (ss_hot only) | 1.209, ss_hot 3.0 V | 1.214, ss_hot 3.0 V |
| phase_margin_ibias_low (own), IBIAS 1.6 uA, 10 samples | at least 55 deg | (ff_hot only) | not run | (ff_hot only) | 60.1 deg, ff_hot 5.5 V | 59.7 deg, ff_hot 5.5 V |
| ugb_min_ibias_low (own), IBIAS 1.6 uA | at least 3 MHz | (ss_hot only) | not run | (ss_hot only) | 3.96 MHz, ss_hot 3.0 V | 3.86 MHz, ss_hot 3.0 V |
| wakeup_disturbance (own) | at most 100 mV | 42.2 mV | not run | 48.2 mV | 55.9 mV, ff_hot | 77.6 mV, ff_hot |
| startup (own) | at most 10 us | 2.88 us | not run | 3.05 us | 3.80 us, ff_hot | 3.96 us, ff_hot |
| startup_disturbance (own) | at most 250 mV | 71.5 mV | not run | 67.2 mV | 142 mV, ff_hot | 144 mV, ff_hot |
| fold_current (own) | at least 1 | 1.44 at 3.0 V, 1.21 at 5.5 V | not run | 1.44 at 3.0 V, 1.21 at 5.5 V | 1.186, ff_hot 5.5 V | 1.186, ff_hot 5.5 V |
| model_ugb | at most 10 % | not a schematic row | 9.87 % at 3.3 V, model against extraction | 9.87 % at 3.3 V | (tt only) | (tt only) |
| aol_stretch (stretch) | at least 90 dB | 99.9 dB at 3.0 V | 103.9 dB at 3.3 V | 100.2 dB at 3.0 V | 97.0 dB, ff_hot 3.0 V | 97.2 dB, ff_hot 3.0 V |
| ugb_ratio_stretch (stretch) | at most 1.2 | 1.075 | 1.049 at 3.3 V | 1.082 | 1.169, ss_hot 3.0 V | 1.186, ss_cold 3.0 V |

Every row is met on both netlists, the two stretch rows included. The
offsets are from the offset bench rerun with its DC check (SIBRAIL design
failures, 3.12). The model's bandwidth error is 9.87 % at tt against 10 %.
Most of it comes from the model's mid-range tails, which are set to the
rail current over four rather than fitted (SIBRAIL design failures, 6.7).

The drawn amplifier is 374.6 um by 213.2 um (79,863 um2, `make layout`): the
input stage 142.9 by 134.0 um, the fold 143.6 by 121.6 um, the bias block
214.7 by 42.9 um and the output stage 52.1 by 84.8 um, placed as the
architecture's floorplan says, with a channel of met3 rails between the bias
block and the upper row. `signoff run signoff/sibrail_layout.toml` checks
each block and the whole amplifier for DRC (KLayout and Magic) and LVS,
extracts them, and holds the buffer row on the amplifier alone at tt,
ss_cold and ff_hot; its planted layout fault, one MIM unit of Cc left off
CZ, fails LVS. `signoff run signoff/sibrail.toml` applies five planted
circuit faults, each drawn in the schematic and the layout alike, and each
must fail its row, as the table shows.

| fault | slip | row that fails |
|---|---|---|
| crossed_top_nets | TOP1 and TOP2 crossed in the top cell | buffer_tt |
| short_release_sink | the ENI delay's pull-down drawn with L=4 instead of 16, so the output stage is never released | wakeup (OUT does not follow the probe step) |
| one_edge_release | the earlier output stage, whose release let go of OUT1 and turned on the sink in one instant | wakeup_disturbance |
| startup_cap_to_vdd | the ENI delay capacitor drawn to VDD, which releases the output stage during the supply ramp | startup_disturbance |
| boost_mirror_one_to_two | the PMOS boost mirror drawn 1:2 | model_ugb (18.0 % against 9.9 %, model bench on a patched copy at tt) |

The wire capacitance that the extraction puts on the nets that set the rows,
beside the estimates that the schematic carried before the layout (Magic,
`signoff extract signoff/sibrail_layout.toml sibrail`, sum of the wire
capacitors on each net):

| net | estimate | extracted |
|---|---|---|
| OUT1 | 15 fF | 73 fF (62 fF without its coupling to D and RZA, which the switches join to OUT and OUT1) |
| Y1 | (in the fold's devices) | 105 fF |
| TOP1, TOP2 | 25 fF each | 263 fF, 262 fF |
| BOT1, BOT2 | 25 fF each | 126 fF, 128 fF |
| INP, INN | (none) | 66 fF, 73 fF |

TOP1 and TOP2 run through the fold's top-source array, which the estimate did
not count. The fold's top cascodes are mirrored in pairs, so that OUT1's
drain strips face each other rather than TOP2's source strips. The
extraction lowers the worst bandwidth from 4.52 to 4.40 MHz and the worst
phase margin from 63.0 to 62.6 degrees (ac bench, schematic and extraction,
ss_hot and ff_hot).

![The drawn amplifier: blocks, wells, diffusion, poly and metals](doc/layout.png)

The bandwidth and phase margin against common mode at every corner, each at
its own supply, from the model bench (`make bandwidth-curve`): the extracted
amplifier solid and the model, fitted at each corner, dashed.

![Unity-gain bandwidth and phase margin against common mode](doc/bandwidth.png)

The tail currents and the total gm of the input stage alone, on the
extraction of the drawn input stage with ideal bias, from `make tail-sweep`,
show the boost taking over where each main tail leaves saturation, at tt and
at the narrowest overlap (ss, -40 C, 3.0 V):

![Tail currents and gm against common mode](doc/input_tail.png)

## 3 Budgets

The architecture's budgets were design targets from hand calculation. The table
sets each beside its simulated value at tt, 3.3 V, 27 C, from `make block
DECK=budget CORNER=tt` (operating point, schematic) unless another run is named.
The fold's currents are 1.2 times the architecture's, so that each fold branch
carries more than the largest boosted tail at 5.5 V.

| item | budget | simulated |
|---|---|---|
| It, each tail in the middle of the range | 8 uA | 8.15 uA PMOS, 7.77 uA NMOS |
| boosted tail at 0.3 V and VDD - 0.3 V | 32 uA | 33.2 uA PMOS, 31.9 uA NMOS |
| largest boosted tail, steered into one side, every corner at 3.0 V and 5.5 V | under IF | 41.3 uA, PMOS at ff_hot, 5.5 V (fold bench, extracted) |
| IF, each top source | 48 uA | 47.3 uA |
| bottom mirror at 0.3 V | 64 uA | 63.9 uA |
| gm/ID of the input devices at It | near 10 per volt | 10.2 PMOS, 10.4 NMOS |
| PMOS pair W/L over NMOS pair W/L | near 2.9 | 2.45 (gm 41.5 uS against 40.4 uS per pair) |
| output sink | 200 uA (architecture, 4.8) | 197 uA |
| gm_out | 1.2 mS | 1.41 mS |
| C1 at OUT1 | 0.32 pF (architecture, 4.4) | 0.309 pF (device capacitances and the 62 fF of extracted OUT1 wire) |
| Cc | 2 pF | 2.0 pF, two MIM units of 22.2 um by 22.2 um |
| Rz | 1.4 times 6 kOhm (architecture, 4.4) | res_high_po 1.41 um by 31 um and the branch switch, 8.6 kOhm as the model bench fits it at tt |
| bias block current | 30 uA | 27.0 uA |
| input stage current | 52 uA | 43.3 uA |
| fold current | 96 uA | 94.6 uA |
| total supply current | about 366 uA | 362 uA |
| bandwidth, middle of the range | 6.4 MHz | 6.16 MHz at 3.0 V, 5.81 MHz at 5.5 V, lowest over common mode (ac bench, extracted) |
| phase margin, typical | 62 deg | 70.6 deg, lowest over common mode and supply (ac bench, extracted) |
| offset sigma at 0.3 V | 2.1 mV | 2.02 mV (offset bench, 30 samples, extracted) |
| wake-up | 5 us | 3.12 us, with OUT within 48 mV of its final value (wakeup bench, extracted) |
| power-down current, 5.5 V and 125 C | 0.3 uA | 0.042 uA (supply bench, extracted) |

## 4 Set-up and use

Two commands set up and check the project on a fresh machine:

```
make          # simulate the amplifier at tt and print its table of results
make check    # pytest, then signoff run on each configuration in signoff/
```

The project needs these tools on the machine: ngspice 45, OpenVAF (which
compiles the Verilog-A model for ngspice's OSDI loader), Magic, Netgen and
KLayout, the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11
with `venv`, GNU make, and `signoff`, the sign-off command that judges every
row and runs DRC, LVS and extraction. `make` installs the Python packages of
`requirements.txt` into `.venv`, among them the `klayout` module that draws the
layout. The measurement code reads ngspice raw files with spicelib's
`RawRead`, and wraps every way it can fail into one error. `.ci/run` installs
what it uses and runs `make check`.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything failing stands on the pending list,
`signoff/pending`, which `make check` prints. Every row, the two stretch rows
included, is met on the extraction. The list holds two targets of the
design that no row judges: the bandwidth ratio at 5.5 V, over 1.2 at four
corners, and the mid-range tails at 5.5 V, more than 10 % from It at the
fast corners, each with its best figure and its recorded attempts.

`make layout` draws the four blocks and the top cell into `build/gds/` (never
committed); `make check` and `make` draw it first. The other targets are these.

| target | what it runs |
|---|---|
| `make model` | compiles `model/sibrail.va` into `build/model/sibrail.osdi` |
| `make model-benches` | fits the model at tt and runs the sign-off decks on it (`benches/modelled.toml`) |
| `make bandwidth-curve` | the model bench at the five corners, and `doc/bandwidth.png` |
| `make crossover` | the crossover-distortion record of the model, `doc/crossover.png` |
| `make datasheet` | the characterisation decks at the five corners and four datasheet curves |
| `make layout-picture` | `doc/layout.png` |
| `make tail-sweep` | the input stage alone, `doc/input_tail.png` |
| `make crossings` | the corner crossings of the SIBRAIL corners and mismatch record |
| `make block DECK=<deck> CORNER=<corner> [VDD=<volts>] [IBIAS=<amperes>] [EXTRACTED=1]` | a block deck from `benches/blocks/` at one corner; `EXTRACTED=1` puts the extracted input stage in the tail deck |

## 5 Files

The project is laid out as follows.

| path | content |
|---|---|
| `spice/` | one hand-written subcircuit a block, with one instance a drawn unit, and the top `sibrail.spice` |
| `layout/` | one klayout.db script a block, the top `sibrail.py`, the device-drawing functions `devices.py`, and `units.py` with the single units drawn first |
| `benches/` | the sign-off benches (ac, offset, wakeup, startup, supply, buffer), the enable-pulse deck, their fixture, the corner crossings, and `modelled.toml`, which runs the sign-off decks on the model |
| `benches/model/` | the block decks of the model bench, which `measure/model.py` runs and fits |
| `benches/datasheet/` | the characterisation decks of `make datasheet`, run through `benches/datasheet.toml` |
| `benches/crossover/` | the model's unity-gain buffer decks of `make crossover` |
| `benches/blocks/` | block decks run with `make block` |
| `measure/` | the measurement code, called by each bench after its run, the model bench (`model.py`), and the plots |
| `model/` | the Verilog-A model `sibrail.va` |
| `tests/` | pytest cases, with their ngspice inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configuration of the rows (`sibrail.toml`), that of the drawn cells (`sibrail_layout.toml`), the locked limits and the pending list |
| `doc/` | the datasheet, design review, design failures, the corners and mismatch record, and the plots |
