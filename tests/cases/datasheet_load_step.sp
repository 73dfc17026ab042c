datasheet test case, second-order step of known damping
* ============================================================================
* datasheet_load_step.sp  series RLC, 1 MHz and damping 0.5, stepped
* ============================================================================

* ---------------------------------------------------------------- input
* 50 mV steps about 1.65 V with 1 ns edges, up at 1 us and down at 4 us
vin  inp 0 dc 1.625 pwl(0 1.625 1u 1.625 1.001u 1.675 4u 1.675 4.001u 1.625)

* ---------------------------------------------------------------- response
* wn = 1 / sqrt(L C) = 2 pi 1 MHz and damping R / 2 sqrt(C / L) = 0.5, so
* each step overshoots by exp(-pi 0.5 / sqrt(0.75)), 16.30 %.
.param inductance=1m capacitance={1 / ((2 * 3.14159265358979 * 1e6) ** 2 * 1m)}
.param damping=0.5
rser  inp   mid  {2 * damping * sqrt(inductance / capacitance)}
lser  mid   out  {inductance}
cload out   0    {capacitance}

.control
set num_threads=1
tran 0.5n 7u 0 0.5n
let cload_f = 0*time + @cload[capacitance]
write load_step.raw v(out) v(inp) cload_f
.endc
.end
