datasheet test case, input step and ramped output
* ============================================================================
* datasheet_slew.sp  output ramps of 10 V/us up and 5 V/us down
* ============================================================================

* ---------------------------------------------------------------- input
vin  inp 0 pwl(0 0.5 1u 0.5 1.01u 2.8 6u 2.8 6.01u 0.5 11u 0.5)

* ---------------------------------------------------------------- output
* A 20 ns delay, then straight ramps over the whole 2.3 V step
vout out 0 pwl(0 0.5 1.02u 0.5 1.25u 2.8 6.02u 2.8 6.48u 0.5 11u 0.5)

.control
set num_threads=1
tran 2n 11u 0 2n
write slew_tran.raw v(out) v(inp)
.endc
.end
