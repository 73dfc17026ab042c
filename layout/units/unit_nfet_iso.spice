* ============================================================================
* unit_nfet_iso.spice  isolated p-well NMOS pair unit, body on source
* ============================================================================
.subckt unit_nfet_iso D G S NW
xm1 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
