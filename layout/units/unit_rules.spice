* ============================================================================
* unit_rules.spice  minimum spacings and routings of the device library
* ============================================================================
.subckt unit_rules VSS DA GA GB SB DB GC DC VA GD DD VB T1 B1 T2 B2 T3 T4 B3 RA RB

* W=100 L=0.5 in five fingers, and a long device abutting it
xa1 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa2 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa3 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa4 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa5 DA GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb DB GB SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS in n-wells on different nets
xc DC GC VA VA sky130_fd_pr__pfet_g5v0d10v5 w=31.5 l=11.5 ad=9.135 as=9.135 pd=63.58 ps=63.58
xd DD GD VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIM units, top plate first
xc1 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4 T4 B3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xr RA RB VSS sky130_fd_pr__res_high_po w=0.35 l=125.6
.ends
