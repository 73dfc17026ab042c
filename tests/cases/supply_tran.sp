measure test case, supply current with EN high then low
* ============================================================================
* supply_tran.sp  supply current with EN high then low
* ============================================================================

* ---------------------------------------------------------------- enable
vdd vdd 0 3.3
ven en  0 pwl(0 3.3 10u 3.3 10.01u 0)

* ---------------------------------------------------------------- supply
* 40 uA awake with tau = 0.5 us, plus 1 nA of leakage
ra    en  a 1k
ca    a   0 0.5n
bdd   vdd 0 i = 40u * v(a) / 3.3
rleak vdd 0 3.3g

.control
set num_threads=1
tran 10n 25u 0 50n
write supply_tran.raw time v(en) i(vdd)
.endc
.end
