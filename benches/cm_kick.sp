* cm_kick : resonator common-mode step response
* ==============================================================================
* The comparator clock is held low so that its kickback does not hide the
* common-mode step. F and Q hold the typical corner's trim, because neither
* code moves the common-mode loop.
.include $ROOT/benches/loaded_resonator.spice

VDD   vdd  0 {vdd}
VPD   pd   0 0
VCKC  ckc  0 0
VCKD  ckd  0 {vdd}
VV    v    0 {vdd}
VSP   srcp 0 0
VSN   srcn 0 0
VF0   f0   0 0
VF1   f1   0 0
VF2   f2   0 {vdd}
VF3   f3   0 0
VF4   f4   0 {vdd}
VF5   f5   0 {vdd}
VF6   f6   0 {vdd}
VF7   f7   0 0
VQ0   q0   0 0
VQ1   q1   0 {vdd}
VQ2   q2   0 {vdd}
VQ3   q3   0 {vdd}
VQ4   q4   0 0
XDUT  vdd 0 pd ckc ckd v srcp srcn n1p n1n n2p n2n f0 f1 f2 f3 f4 f5 f6 f7 q0 q1 q2 q3 q4
+     loaded_resonator

* common-mode current step, 40 uA into each N1 node
IKP   0    n1p  pwl(0 0 20n 0 20.1n 40u)
IKN   0    n1n  pwl(0 0 20n 0 20.1n 40u)

.control
set num_threads=1
save v(n1p) v(n1n) v(n2p) v(n2n)
tran 20p 120n 0 50p
let cm1 = (v(n1p) + v(n1n)) / 2
let cm2 = (v(n2p) + v(n2n)) / 2
meas tran cm1_base avg cm1 from=10n to=19n
meas tran cm1_end  avg cm1 from=100n to=120n
meas tran cm1_top  max cm1 from=20n to=120n
meas tran cm1_low  min cm1 from=20n to=120n
meas tran cm2_base avg cm2 from=10n to=19n
meas tran cm2_end  avg cm2 from=100n to=120n
meas tran cm2_top  max cm2 from=20n to=120n
meas tran cm2_low  min cm2 from=20n to=120n

* overshoot past the final value, in the step's own direction
let step1 = cm1_end - cm1_base
let step2 = cm2_end - cm2_base
let over1 = step1 gt 0 ? (cm1_top - cm1_end) / step1 : (cm1_end - cm1_low) / (-step1)
let over2 = step2 gt 0 ? (cm2_top - cm2_end) / step2 : (cm2_end - cm2_low) / (-step2)
let overshoot_pct = 100 * (over1 gt over2 ? over1 : over2)
let step_n1_mv = 1000 * step1
let step_n2_mv = 1000 * step2
print step_n1_mv step_n2_mv overshoot_pct
.endc
.end
