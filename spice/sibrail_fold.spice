* ============================================================================
* sibrail_fold.spice  folded-cascode summing stage, cascoded mirror load
* ============================================================================
* Y1 is the mirror's gate node, the drain side of the first branch. A rise
* of INP takes current from TOP2 and gives less to BOT2, so OUT1 falls.

.subckt sibrail_fold TOP1 TOP2 BOT1 BOT2 OUT1 VBP VBPC VBNC VDD VSS

* ---------------------------------------------------------------- top sources
* IF = 48 uA a side, 1.16 times the largest boosted tail (41.3 uA, PMOS
* tail at ff_hot, 5.5 V, where the 1:4 tail mirror's drain error lifts it
* to 5.2 It), so that no fold branch starves. Every fold device is sized
* for IF at one current density, so the fold's node voltages stay where
* the bias block's replicas put them. A 0.32 V overdrive leaves 0.15 V over
* Vdsat at ff_hot and holds the output resistance up from OUT1 near 90 dB.
* 2430 um2 a side for offset. Ten half units (W=27 L=9) a side, so that two
* rows of the drawn array share one centroid; one instance a drawn unit,
* each with its own mismatch.
xpf1a TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1b TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1c TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1d TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1e TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1f TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1g TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1h TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1i TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf1j TOP1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2a TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2b TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2c TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2d TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2e TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2f TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2g TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2h TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2i TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpf2j TOP2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58

* ---------------------------------------------------------------- top cascodes
* L=2 so that the very different drains (Y1 near 1.3 V, OUT1 up to 4.5 V)
* leave TOP1 and TOP2 together: at L=1 barrier lowering moved the top
* sources apart. W=192 a side (four W=48 units) keeps the overdrive near
* 0.15 V at 44 uA. Bodies on their sources, each side in its own n-well, so
* that impact ionization at the OUT1 drain returns to TOP2 and not to VDD.
xpc1a Y1   VBPC TOP1 TOP1 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc1b Y1   VBPC TOP1 TOP1 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc1c Y1   VBPC TOP1 TOP1 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc1d Y1   VBPC TOP1 TOP1 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc2a OUT1 VBPC TOP2 TOP2 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc2b OUT1 VBPC TOP2 TOP2 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc2c OUT1 VBPC TOP2 TOP2 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc2d OUT1 VBPC TOP2 TOP2 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ---------------------------------------------------------------- bottom cascodes
* W=96 for an overdrive near 0.1 V at 64 uA, so that BOT and the cascode
* share the room under the NMOS threshold at ff_hot with IBIAS at 2.4 uA.
* Each body on its own source, in an isolated p-well. Impact ionization in
* the OUT1 cascode (up to 4 V drain-source at 5.5 V) then returns to BOT2
* and is counted by the mirror, instead of leaving OUT1 as an offset.
* Drawn as four W=24 fingers with shared inner strips, whose junction
* areas and perimeters are given here.
xnc1 Y1   VBNC BOT1 BOT1 sky130_fd_pr__nfet_g5v0d10v5 w=96 l=1 ad=13.92 as=20.88 pd=97.16 ps=145.74
xnc2 OUT1 VBNC BOT2 BOT2 sky130_fd_pr__nfet_g5v0d10v5 w=96 l=1 ad=13.92 as=20.88 pd=97.16 ps=145.74

* ---------------------------------------------------------------- bottom mirror
* 0.5 V overdrive at 64 uA and 870 um2 a side for offset, two units a side
* for a cross-coupled layout. Gates on Y1, the wide-swing connection.
xnm1a BOT1 Y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37.8 l=11.5 ad=10.962 as=10.962 pd=76.18 ps=76.18
xnm1b BOT1 Y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37.8 l=11.5 ad=10.962 as=10.962 pd=76.18 ps=76.18
xnm2a BOT2 Y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37.8 l=11.5 ad=10.962 as=10.962 pd=76.18 ps=76.18
xnm2b BOT2 Y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37.8 l=11.5 ad=10.962 as=10.962 pd=76.18 ps=76.18

.ends sibrail_fold
