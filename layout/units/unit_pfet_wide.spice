* ============================================================================
* unit_pfet_wide.spice  W=40 L=1 PMOS as two fingers, body on source
* ============================================================================
.subckt unit_pfet_wide D G S
xm1 D G S S sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 D G S S sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
