* ============================================================================
* unit_nfet.spice  substrate NMOS unit in a p-tap ring
* ============================================================================
.subckt unit_nfet D G S B
xm1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
