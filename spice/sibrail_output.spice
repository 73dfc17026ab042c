* ============================================================================
* sibrail_output.spice  class-A output stage with Miller compensation
* ============================================================================

.subckt sibrail_output OUT1 OUT VBN ENI VDD VSS

* ---------------------------------------------------------------- driver
* Minimum length to keep C1 small, W for about 1.2 mS at 120 uA
xpd OUT OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* ---------------------------------------------------------------- sink
* 15 bias units (120 uA) as one device, its source switched by ENI. The
* switch sits below the sink because an NMOS at OUT would turn off near VDD.
xns OUT VBN NS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xne NS  ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---------------------------------------------------------------- clamp
* Holds OUT1 at VDD, so the driver is off, while ENI is low
xpk OUT1 ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- compensation
* Rz near 6 kOhm in series with Cc = 2 pF, two MIM units of 1 pF. The bottom
* plates face OUT, which is driven, to keep their parasitic off OUT1.
xrz OUT1 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=26
xcc1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends sibrail_output
