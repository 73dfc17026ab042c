datasheet test case, two-pole loop at three held output levels
* ============================================================================
* datasheet_buffer_margin.sp  second pole 2, 4 and 1 MHz at three levels
* ============================================================================

* ---------------------------------------------------------------- inputs
vcommon cm  0  dc 1.65
vinp    inp cm dc 0 ac 0.5
vinn    inn cm dc 0 ac 0.5 180
iib     0   nb dc 1.6u
rib     nb  0  1

* ---------------------------------------------------------------- loop
* A0 = 1000 with a pole at 1 kHz, then a second pole that each level moves
g1    0 x1  inp inn 1
r1    x1 0  1k
c1    x1 0  {1 / (2 * 3.14159265358979 * 1e3 * 1e3)}
g2    0 out x1 0    1m
r2    out 0 1k
c2    out 0 {1 / (2 * 3.14159265358979 * 1e3 * 2e6)}

.control
set num_threads=1
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 1.65
let levels[2] = 2.8
let poles = vector(3)
let poles[0] = 2e6
let poles[1] = 4e6
let poles[2] = 1e6
let k = 0
while k < 3
  let level = levels[k]
  let capacitance = 1 / (2 * pi * 1e3 * poles[k])
  alter c2 capacitance = $&capacitance
  set held_level = "$&level"
  ac dec 20 1 1g
  let out_dc = 0*frequency + $held_level
  let vcm = 0*frequency + $held_level
  let ibias_a = 0*frequency + @iib[dc]
  set stem = "buffer_margin_$&k"
  write {$stem}.raw frequency v(out) v(inp) v(inn) out_dc vcm ibias_a
  let k = k + 1
end
.endc
.end
