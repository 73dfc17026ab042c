* ============================================================================
* unit_mim.spice  22.2 um square MIM unit
* ============================================================================
.subckt unit_mim TOP BOT
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
