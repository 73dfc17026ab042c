supply  enabled and power-down supply current
* ============================================================================
* supply.sp  supply current of the buffer, enabled then disabled
* ============================================================================
.include fixture.spice

* ---------------------------------------------------------------- stimulus
ven  ens 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
ren  ens en 1k
vin  ins 0 {vdd/2}
rin  ins inp 1k
vfb  out inn 0

.control
set num_threads=1
tran 10n 40u
write supply_tran.raw v(en) i(vdd)
.endc
.end
