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
the point (19 of 150 offset runs gave no value). The servo gain is now 1000.
Its time constant of 1e9 s keeps the loop open over the whole ac sweep, and the
gain is read at the pins, so the servo does not enter the figures.

3.3 Duplicate vector in operating-point raw files
-------------------------------------------------

ngspice writes the first node of the netlist as the scale of an operating-point
plot. Where that node is also written by name, spicelib cannot read the file.
The bench fixture therefore starts with the VDD source, whose node is never
written, and the reader fails with a clear message if the case comes back.

3.4 A late release gave no figure
---------------------------------

The planted fault late_output_release first produced no wake-up figure,
because the measurement refused a run that ended outside its band, and the
sign-off does not count a run without a figure as a caught fault. A signal that
ends outside its band now gives the run's length after EN (30 us) as a lower
bound, flagged on stderr, which fails the 10 us row.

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

4.2 Bandwidth ratio over 1.2 at the slow corners
------------------------------------------------

The signoff run gives 1.20 at ss_cold and 1.22 at ss_hot, both at 3.0 V,
against the stretch limit of 1.2 (the binding limit is 1.4). The peaks sit in
the transitions, where the fading pair and the boosted pair briefly conduct
together (see the tail sweep in the README). No attempt has been made yet.
