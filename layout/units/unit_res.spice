* ============================================================================
* unit_res.spice  res_high_po 1.41 x 26 unit
* ============================================================================
.subckt unit_res A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=26
.ends
