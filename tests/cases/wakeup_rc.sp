measure test case, enable step into two RC settling paths
* ============================================================================
* wakeup_rc.sp  enable step into two RC settling paths
* ============================================================================

* ---------------------------------------------------------------- enable
* The operating point takes the DC value (EN high), the transient the PWL.
vdd vdd 0 3.3
ven en  0 dc 3.3 pwl(0 0 1u 0 1.001u 3.3)

* ---------------------------------------------------------------- supply
* 40 uA when awake, settling with tau = 0.5 us
ra  en a 1k
ca  a  0 0.5n
bdd vdd 0 i = 40u * v(a) / 3.3

* ---------------------------------------------------------------- output
* 1.65 V disabled, 2.15 V awake, settling with tau = 0.3 us
bo  o  0   v = 1.65 + 0.5 * v(en) / 3.3
ro  o  out 1k
co  out 0  0.3n

.control
set num_threads=1
op
write wakeup_op.raw v(out) i(vdd)
tran 2n 6u 0 2n
write wakeup_tran.raw time v(out) v(en) i(vdd)
.endc
.end
