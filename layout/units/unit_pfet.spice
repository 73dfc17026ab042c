* ============================================================================
* unit_pfet.spice  PMOS unit in its own n-well, body on source
* ============================================================================
.subckt unit_pfet D G S
xm1 D G S S sky130_fd_pr__pfet_g5v0d10v5 w=18 l=5.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
.ends
