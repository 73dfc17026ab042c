* ============================================================================
* sibrail_output.spice  class-A output stage with Miller compensation
* ============================================================================

.subckt sibrail_output OUT1 OUT VBN ENI VDD VSS

* ---------------------------------------------------------------- driver
* L=0.9 with the 185 uA sink keeps OUT1 at least 0.9 V below VDD with OUT at
* 0.5 V at ff_hot, 5.5 V, where the load returns 45 uA, so the OUT1 cascode
* stays saturated. Near 1.4 mS and C1 near 0.29 pF at tt, five W=20 units.
xpda OUT OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdb OUT OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdc OUT OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdd OUT OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpde OUT OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- sink
* 185 uA at tt from five W=20 units, its source switched by ENI (three W=20
* units, for the same drop as before). The switch sits below the sink because
* an NMOS at OUT would turn off near VDD.
xnsa OUT VBN NS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsb OUT VBN NS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsc OUT VBN NS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsd OUT VBN NS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnse OUT VBN NS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnea NS  ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xneb NS  ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnec NS  ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- clamp
* Holds OUT1 at VDD, so the driver is off, while ENI is low
xpk OUT1 ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- compensation
* Rz near 8.3 kOhm in series with Cc = 2 pF, two MIM units of 1 pF. Rz puts
* the zero on the output pole at ff_hot with low resistors, where the phase
* margin is least. The bottom plates face OUT, which is driven, to keep their
* parasitic off OUT1.
xrz OUT1 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=36
xcc1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends sibrail_output
