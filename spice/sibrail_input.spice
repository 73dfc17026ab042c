* ============================================================================
* sibrail_input.spice  complementary input stage with tail boost
* ============================================================================
* Node names
*   TP, TN      main tail nodes (PMOS pair sources, NMOS pair sources)
*   SP, SN      sense tail nodes
*   RP, RN      main tail mirror references
*   GP, GN      sense tail gate diodes
*   KP, KN      boost mirror diodes (sense pair drains)

.subckt sibrail_input INP INN BOT1 BOT2 TOP1 TOP2 VBN VBP VDD VSS

* ---------------------------------------------------------------- PMOS pair
* W/L 6.5 for gm/ID near 10 at 4 uA, 200 um2 a side for offset, two units
* a side for a cross-coupled layout. Body on its own source.
xmp1a BOT2 INP TP TP sky130_fd_pr__pfet_g5v0d10v5 w=18 l=5.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmp1b BOT2 INP TP TP sky130_fd_pr__pfet_g5v0d10v5 w=18 l=5.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmp2a BOT1 INN TP TP sky130_fd_pr__pfet_g5v0d10v5 w=18 l=5.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmp2b BOT1 INN TP TP sky130_fd_pr__pfet_g5v0d10v5 w=18 l=5.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ---------------------------------------------------------------- NMOS pair
* W/L 2.45 times smaller than the PMOS pair, set for equal gm at It from
* the simulated pairs, 100 um2 a side
xmn1a TOP2 INP TN TN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1b TOP2 INP TN TN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2a TOP1 INN TN TN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b TOP1 INN TN TN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- sense pairs
* Near quarter-scale copies of the main pairs, drains joined into the boost
* diodes. Drawn wider than a quarter (W=12 PMOS, W=8 NMOS), so that each fades
* a little after its main pair and the boost arrives as that pair goes; at a
* quarter both pairs briefly conduct at full strength and the bandwidth
* peaks in each transition.
xsp1 KN INP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsp2 KN INN SP SP sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsn1 KP INP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn2 KP INN SN SN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- PMOS tails
* Unit W=40 L=1, 2 uA at It and 8 uA boosted, saturating near 0.12 V there.
* Main tail is four units on RP; the reference diode is one unit.
xpt1 TP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt2 TP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt3 TP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt4 TP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprd RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Sense tail of one unit, and its own diode of four units, each W=120 L=3
* (three W=40 units): the tail unit's density at nine times its area, because
* the 1:3 boost subtraction multiplies their mismatch three to four times in
* mid-range.
xpsta SP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpstb SP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpstc SP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd1a GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd1b GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd1c GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd2a GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd2b GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd2c GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd3a GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd3b GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd3c GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd4a GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd4b GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsd4c GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---------------------------------------------------------------- NMOS tails
* Unit W=14 L=1, the mirror image of the PMOS tails
xnt1 TN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnt2 TN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnt3 TN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnt4 TN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnrd RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* Sense tail and its diode, W=42 L=3 (two W=21 units), nine times the unit's
* area at its density
xnsta SN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnstb SN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd1a GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd1b GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd2a GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd2b GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd3a GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd3b GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd4a GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xnsd4b GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58

* ---------------------------------------------------------------- references
* It = 8 uA into each tail reference, a full bias unit. The NMOS feeds are
* W=12 L=6, nine times the first W=4 L=2 at its W/L, as is their master in
* the bias block: a feed error enters a mid-range tail four times over. The
* PMOS feeds are 6 % narrower than a VBP unit (W=45), which centres both
* mid-range tails at tt against the L=1 PMOS tail mirror's drain error.
xnri RP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpri RN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=42.3 l=9 ad=12.267 as=12.267 pd=85.18 ps=85.18
* One bias unit (It) into each sense tail diode, which is four tail units so
* that it sits at the main tail density
xngi GP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpgi GN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=42.3 l=9 ad=12.267 as=12.267 pd=85.18 ps=85.18

* ---------------------------------------------------------------- boost mirrors
* NMOS sense current (It/4) mirrored 1:3 into RP, so the PMOS reference
* diode keeps It/4 while the NMOS pair conducts and It once it fades.
* W=30 L=6 and, below, W=12 L=6: nine times the first units' area at their
* W/L, since a 1:3 error is multiplied three times in the mid-range tail.
xpkd KP KP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpk1 RP KP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpk2 RP KP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpk3 RP KP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* PMOS sense current mirrored 1:3 out of RN
xnkd KN KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnk1 RN KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnk2 RN KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnk3 RN KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends sibrail_input
