datasheet test case, EN ramp and a switched supply current
* ============================================================================
* datasheet_enable.sp  supply current switching at EN = 1.5 V and 1.3 V
* ============================================================================

* ---------------------------------------------------------------- enable
* 10 mV/us up from 20 us to 320 us, down from 360 us to 660 us
ven  en  0 pwl(0 0 20u 0 320u 3 360u 3 660u 0 700u 0)

* ---------------------------------------------------------------- supply
* 0.1 uA off and 200 uA on, switching in 10 ns centred on 170 us (EN 1.5 V)
* and on 530 us (EN 1.3 V)
vdd  vdd 0 3
iload vdd 0 pwl(0 0.1u 169.995u 0.1u 170.005u 200u 529.995u 200u 530.005u 0.1u 700u 0.1u)

.control
set num_threads=1
tran 0.5u 700u 0 0.5u
write enable_tran.raw v(en) i(vdd)
.endc
.end
