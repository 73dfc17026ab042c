* ============================================================================
* sibrail_output.spice  class-A output stage with Miller compensation
* ============================================================================
* Node names
*   D           driver and sink drains, joined to OUT by the output switch
*   RZA         Rz end of the compensation branch
*   HOLD, RUN   delayed release phase and its complement
*   RUNB, ENB   complements of RUN and ENI
*
* While ENI is low the driver and sink stay biased, their drains D are off
* OUT, and the driver is a diode on D, so OUT1 sits at the driver's own
* operating gate voltage for the sink current. The compensation branch is
* off OUT1 and its plate follows OUT1 slowly through Rs. At the release D is
* switched onto OUT and the diode opened, so no bias line or gate moves.

.subckt sibrail_output OUT1 OUT VBN ENI VDD VSS

* ---------------------------------------------------------------- driver
* L=0.9 with the 197 uA sink keeps OUT1 at least 0.9 V below VDD with OUT at
* 0.5 V at ff_hot, 5.5 V, where the load returns 45 uA, so the OUT1 cascode
* stays saturated. Near 1.4 mS and C1 near 0.29 pF at tt, five W=20 units.
xpda D    OUT1 VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.9 ad=5.8   as=5.8   pd=40.58 ps=40.58
xpdb D    OUT1 VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.9 ad=5.8   as=5.8   pd=40.58 ps=40.58
xpdc D    OUT1 VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.9 ad=5.8   as=5.8   pd=40.58 ps=40.58
xpdd D    OUT1 VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.9 ad=5.8   as=5.8   pd=40.58 ps=40.58
xpde D    OUT1 VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.9 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ---------------------------------------------------------------- sink
* 197 uA at tt from five W=20 units. No switch: VBN is at VSS while disabled.
xnsa D    VBN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
xnsb D    VBN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
xnsc D    VBN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
xnsd D    VBN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
xnse D    VBN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58

* ---------------------------------------------------------------- output switch
* Transmission gate from D to OUT, inside the loop. Three NMOS and five PMOS
* units keep it near 0.3 kOhm at mid-supply at ss_cold, 3.0 V, where both
* halves are weakest; its pole with the 10 pF load then sits above 50 MHz.
xona D    RUN  OUT  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xonb D    RUN  OUT  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xonc D    RUN  OUT  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xopa D    RUNB OUT  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xopb D    RUNB OUT  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xopc D    RUNB OUT  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xopd D    RUNB OUT  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58
xope D    RUNB OUT  VDD sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ---------------------------------------------------------------- driver diode
* Closed while HOLD is high. Small, it carries only the fold's imbalance.
xdn  OUT1 HOLD D    VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xdp  OUT1 RUN  D    VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---------------------------------------------------------------- compensation
* Rz near 7.2 kOhm in series with Cc = 2 pF, two MIM units of 1 pF. With the
* branch switch (near 1 kOhm at 3.0 V, less at 5.5 V) it puts the zero on
* the output pole at ff_hot with low resistors, where the phase margin is
* least; a longer Rz lifts the bandwidth in the transitions and the ratio.
* The bottom plates face OUT, which is driven, to keep their parasitic off
* OUT1. The branch switch closes on ENI, a few ns before the release, when
* Cc has followed OUT1 through Rs for about 1 us. A wider switch injects
* enough charge into OUT1 to move OUT by 0.3 V at ff_cold.
xzn  OUT1 ENI  RZA  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58
xzp  OUT1 ENB  RZA  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58
xrz  RZA  CZ   VSS      sky130_fd_pr__res_high_po    w=1.41 l=31
xcc1 CZ   OUT           sky130_fd_pr__cap_mim_m3_1   w=22.2 l=22.2
xcc2 CZ   OUT           sky130_fd_pr__cap_mim_m3_1   w=22.2 l=22.2
* Rs near 0.7 MOhm: with Cc and the load in series, a time constant near
* 1 us, slow enough that Cc follows OUT1's fall as VBN rises without pulling
* OUT more than about 50 mV. Shorted by the branch switch once enabled.
xrs  OUT1 RZA  VSS      sky130_fd_pr__res_high_po    w=0.35 l=120

* ---------------------------------------------------------------- release phases
* ENB for the branch switch
xib_n ENB  ENI  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xib_p ENB  ENI  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
* L=4 delays HOLD by a few ns after ENI, so the branch closes first
xhd_n HOLD ENI  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
xhd_p HOLD ENI  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4   ad=0.244 as=0.244 pd=2.42  ps=2.42
* RUN and RUNB drive the output switch gates, about 0.15 pF each
xrn_n RUN  HOLD VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrn_p RUN  HOLD VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58
xrb_n RUNB RUN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrb_p RUNB RUN  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58

.ends sibrail_output
