* Crystal bench model, 26 MHz
* Off-chip part, so ideal R, L and C are right here. The model reads these
* values from this file, so keep one value a line as written.
.param xtal_c0 = 1.5p
.param xtal_c1 = 1.80500f
.param xtal_l1 = 20.763419m
.param xtal_r1 = 60

* Seed steps the motional capacitor voltage away at t = 0, giving a motional
* current of amplitude vseed * 2 pi f * C1 (zero leaves the arm at rest).
.subckt crystal_26m a b vseed=0
c0 a b {xtal_c0}
r1 a m1 {xtal_r1}
l1 m1 m2 {xtal_l1}
vseed m2 m3 pwl(0 {vseed} 20p 0)
c1 m3 b {xtal_c1}
.ends crystal_26m
