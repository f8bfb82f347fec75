Crystal alone, seeded, no core
.include crystal_26m.spice

* pins loaded as in the oscillator
xcrystal xp xn crystal_26m vseed=4000
cpadp xp 0 16p
cpadn xn 0 16p

.options method=trap
.control
set num_threads=1
tran 0.385n 80u 0 0.385n
let vd = v(xp) - v(xn)
linearize
wrdata crystal_decay.txt vd
.endc
.end
