* ============================================================================
* unit_res_long.spice  res_high_po 0.35 x 120 in six segments
* ============================================================================
.subckt unit_res_long A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=120
.ends
