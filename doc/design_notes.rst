Design notes
============

Each design failure met while the blocks were built is kept here with its cause
and its fix.

Sizing tables
-------------

The first sweep of pfet_01v8_lvt at L = 0.15 um stopped ngspice with no valid
model. The kit bins that device from L = 0.35 um only, so its table starts there.

Arrays
------

The kit's MIM model is not the area-and-perimeter form that the plan assumed.
It computes C = ca (side + dw)^2 with ca of 2.0, 2.23 and 1.78 fF/um^2 and dw of
+0.15, +0.245 and +0.055 um at the typical, high and low cap corners, and its
mismatch is 0.47 % over the square root of the area in um^2. A 4.2 fF unit
therefore moves +27 % and -22 % over the cap corners, and the largest fine step
at ss_cold came out at 0.044 ppm (scratch decks of the arrays alone, schematic)
instead of the planned 0.041 ppm. The sizing code uses the kit's own equation,
which matched .ac to 0.001 fF.

The fixed MIM came out at 7.01 pF a pin, not the 9.2 pF of the plan, once the
on and off arrays were measured and 2.5 pF a pin of pad, wiring and blocks was
assumed. A single plate of that size would break the kit's largest MIM side,
so the fixed MIM is four plates of 29.455 um.

Equal coarse steps from +24 to -24 ppm put coarse 32 at C_L = 8.04 pF, which
is -0.38 ppm and not 0. The fixed MIM will be trimmed once the tuning bench
measures the whole pin network.

At ss_cold the first operating point of a deck gave 0.05 to 0.09 fF more
off-state capacitance than every later one, which skewed single-line results by
1 %. Take the off-state baseline from a second operating point.

An off unit's floating plate never fully settles on its junction. Its average
creeps up by about 0.1 V over 300 us, with the junction forward-biased by up to
0.27 V on the negative peaks early on. The estimated drift of the off-state
capacitance is about 0.2 ppm over the first milliseconds, a static offset that
changes a step by under 0.5 %.

Core and bias
-------------

The beta multiplier stuck at 0.65 uA at ss_cold because its start-up device tied
vp to vn, and the 1.15 V PMOS threshold plus vn needed the whole 1.7 V supply.
The start-up device now pulls vp to vss. An earlier weak-current state came
from a kick sense device too weak to pull its node low, and it is now a copy of
the reference NMOS.

A pfet of L = 20 um gave a negative Pclm model error at ss_cold, so the
start-up sense device is L = 8 um.

The regulator's set-point resistor had no effect because the amplifier compared
vpeak with the diode node instead of the top of the resistor. With a standard
PMOS load the regulator's gain fell to 19 uA/V at ss_cold, because the 1.15 V
threshold starved the inputs. The load and the steal device are lvt now.

The drains sat at 0.79 V at ss_cold, so the load was widened to W = 320 um,
which gives 0.82 V.

The regulator was first set for vpeak of 0.90 V at the set point, while the
detector gives 0.649 V at 0.3 V peak a pin at tt. The reference diode is now an
lvt device with 2.6 kohm above it, which moves the set point to about 0.655 V at
tt (DC sweep of vpeak on the core and bias, scratch deck, schematic). The
detector's zero-swing level and slope move over the corners (0.50 V at ss_cold,
0.65 V at ff_hot) while the reference does not follow them, so at ff_hot the
tail is cut below the detector's zero-swing level and at ss_cold the set point
lies beyond the swing the core can reach. Both need a reference that tracks the
detector.

R_neg at the all-one code is 182.5 ohm at tt, 174.3 ohm at ss_cold and 163.8
ohm at ff_hot (negres bench, schematic, full tail). The high-pass resistor loads
each pin through the coupling capacitor (about 0.3 mS), the gate sees about 0.8
of the pin swing, and x falls to 0.79 at ff_hot. Larger or smaller coupling
capacitors and a wider pair each made it worse in scratch runs. The pair's output
conductance at L = 0.5 um keeps the differential load resistance at 19 to 26
kohm, against the 40 kohm that the budget assumed.

Detector
--------

vpeak first moved by only 58 mV for 0.45 V of swing. The two equal RC sections
loaded each other, the resistors' own capacitance loaded the nodes, and the
followers in moderate inversion rectified weakly. Each later section now has a
higher impedance, and the followers run in weak inversion.

With a second-order filter the high-pass mode came near the lower threshold at
ss_cold. The filter is now of fourth order, with an AC-coupled inverter
amplifier ahead of the last section. With standard devices that amplifier was
starved at ss_cold, so it uses lvt devices. An lvt comparator pair widened the
threshold spread, so the comparator keeps the standard pfet pair.

The upper threshold reached 0.197 V at ff_hot, because rectifying a swing of a
few kT/q depends on temperature and the RC corner moves the filter gain. The
amplifier brought it to 0.170 V.

READY pulsed high for 37 ns when pd was released, while the bias woke. The
comparator clamp and the READY gate now use pd delayed by about 0.3 us.

READY rose with no swing while the supply ramped from zero with PD low: a
100 us ramp held it high from 29 to 56 us at tt, and a 10 us ramp gave a pulse
of 1 to 2 us. The comparator and the gates run for tens of us at supplies where
their outputs mean nothing, and the release delay acted only on a PD edge. A
supply check now feeds PD or a low supply into that delay, so a supply-good edge
gets the same 0.3 us. Its trip is the source-gate voltage of a PMOS diode plus
the gate voltage of a weak-inversion sense device, with a second sense device
for hysteresis. Below about 0.8 V the gates' PMOS devices can't pull ready_n up
and READY followed the supply, so the sense node also clamps READY. The check
trips at 1.34 V rising and 1.27 V falling at tt, 1.57 and 1.52 V at ss_cold and
1.14 and 1.05 V at ff_hot, for 1.3 to 2.1 uA (scratch ramps of the detector
alone, schematic). The detector bench now ramps the supply in 100 ns, 10 us and
100 us and releases PD with the pins at rest, then applies the regulated sine
each time. It gives 0 errors at every corner, and the block before the check
gives 2 at tt (READY at 1.09 V on the 10 us ramp and 0.99 V on the 100 us ramp;
signoff sim runs of the detector bench, schematic).

The trip follows the thresholds over the corners, 0.43 V apart between ss_cold
and ff_hot. At ss_cold it releases 0.17 V above the 1.4 V at which the
comparator and the filter start to detect the regulated swing there, and 0.13 V
below the 1.7 V supply. At tt and ff_hot it releases below 1.4 V but above
their own working levels (about 1.1 and 0.9 V). A reference flat over the
corners would need a PTAT term, which is not built.

The detector bench's measures started from a sentinel of -1 V, and a reading
below zero marked the measure as failed. During the supply ramps READY dips a
little below 0 V, so a valid low reading could have been taken as a failed
measure. The sentinel is now -10 V and a reading below -5 V marks a failure.

Period qualifier
----------------

READY rose on the running high-pass mode. The loopgain transients record the
mode at 3.8 to 11.2 MHz, clipped at 1.0 to 1.4 V differential, and a clipped
mode's harmonics near 26 MHz pass any filter that passes the crystal, so the
amplitude path alone can't tell the two apart. Driven through the detector
bench's source network at 1.4 V differential, the detector before this change
held READY high at 6.3, 8.2, 11.2 and 11.5 MHz at ff_hot (4 errors, the
present bench deck run on the earlier netlist, schematic).

The detector now qualifies READY by the period of the oscillation. An edge
stage on the pins, ahead of the filter, squares the differential swing. It is a
minimum lvt NMOS pair with its gates on XP and XN, a PMOS mirror load, a
250 kohm tail switched off by PD or a low supply, and two inverters. It runs
from vdd rather than the switched vdda, so that its edges put no ripple on the
thresholds. Two RC timers (310 kohm and 200 fF each) run while the squared
swing is high and while it is low, and each resets at the next edge, so a timer
expires only when a half period lasts longer than its time. The start of an
expiry opens a window of a few ns that empties a 3 pF hold node, which then
recharges through 1.5 Mohm and holds READY low for at least 2 us, so READY
can't pulse at the mode's rate. Pins at rest leave the timers expired without
opening a new window, so a 26 MHz swing that arrives after a pause is not
delayed by the hold. The hold node starts empty, so it also holds READY low
after a supply ramp.

The RC timer runs about 20 % short at ff_hot and long at ss_cold, so it is
centred on the fast corner, between the crystal's 19.2 ns half period and the
43.5 ns of an 11.5 MHz mode. The figures below come from scratch runs of the
detector alone with the pins driven directly (0.3 V a pin, differential steps),
schematic.

======== ================ ================ =====================
Corner   Timer            Hold after the   Fastest mode caught
         (edge to expiry) last expiry
======== ================ ================ =====================
ff_hot   28.9 ns          2.55 us          17.3 MHz
tt       37.1 ns          3.16 us          13.5 MHz
ss_cold  49.0 ns          3.78 us          10.2 MHz
======== ================ ================ =====================

Note that the timer at ss_cold is longer than the half period of an 11.2 MHz
mode, which the loopgain transients place only at ff_hot (ss_cold runs at 3.8
and 6.3 MHz). A timer built on a long PMOS instead of poly spread further
(78 to 176 ns for the same stage, scratch runs, schematic), so the poly RC was
kept. The detector bench therefore drives the clipped mode (a 1.0 V sine a pin
clipped at 0.7 V, 1.4 V differential) at 3.8, 5.3, 6.3 and 8.2 MHz at every
corner and at 11.2 and 11.5 MHz at the fast corner, 8 us each, counts every
READY pulse during each mode and for 1 us after it, and then checks that READY
rises within 2 us of the regulated sine 8 us after the mode stops. The bench
gives 0 errors at tt, ss_cold and ff_hot with every earlier case (signoff sim
runs of the detector bench, schematic, 1.6 to 1.9 minutes each on one thread,
104 MB).

The edge stage adds 0.42 fF to each pin under a differential drive at tt
(30.07 to 30.50 fF, .ac at 26 MHz of the detector alone, scratch run,
schematic), which is counted in the fixed MIM's trim and the pulling budget. It
does not change with SQ_PD. The detector draws 7.7 uA more at tt with a 26 MHz
swing of 0.1 V a pin (6.5 uA at ss_cold, 9.6 uA at ff_hot), and 3.9 uA more
with the pins at rest (0.9 and 12.3 uA), from the same scratch runs.

Logic
-----

Yosys' abc mapped some gates to lpflow cells, which the flow does not expect.
The synthesis script excludes them.

Amplitude regulator reference
-----------------------------

The first reference (an lvt diode and 2.6 kohm fed from ibias) moved against
the detector over the corners: the tail's half-way point sat at vpeak 0.76 V at
ss_cold and 0.62 V at ff_hot, while the detector's zero-swing level is 0.50 V and
0.65 V there. At ff_hot the tail would have been cut with no swing at all, and at
ss_cold the set point lay beyond the swing the core can reach (DC sweeps of vpeak
on the core and bias, scratch decks, schematic). The reference is now a copy of
the detector's own bias chain, so it follows the same supply and threshold
terms, and the regulator's filter resistor was doubled to 400 kohm (with 2.5 pF,
keeping the 1 us pole) so that the steal device's threshold moves the set point
less. The half-way point is now at vpeak 0.650, 0.606 and 0.716 V at tt,
ss_cold and ff_hot, which the detector reaches at 0.30 to 0.36 V peak a pin.

Start-up and negres benches
---------------------------

Both benches hold vpeak with a divider so that the tail stays at full current.
At vdd/3 the divider sat only 31 mV below the new set point at ss_cold, and R_neg
there read 174.3 ohm. The divider now puts vpeak below the detector's zero-swing
level at every corner, and R_neg at ss_cold reads 186.2 ohm (negres bench,
schematic). At ff_hot it stays at 168.4 ohm because x falls to 0.79 there.

Tail, pair and high-pass changes were tried in scratch copies of the core
(negres bench at each corner and the loopgain bench at tt, schematic, with the
core's pin-to-pg MIM for the last row only):

===================================  ============================  ============================
Core                                 R_neg at tt, ss_cold, ff_hot  Ratio, nominal and all codes
===================================  ============================  ============================
as built, 90:1 tail                  180.5, 186.4, 164.5 ohm       3.78, 3.30
150:1 tail                           214.5, 217.6, 204.3 ohm       3.48, 3.17
cascode on each pair device, 90:1    186.4, 189.3, 173.8 ohm       4.18, 3.48
cascode, 120:1                       206.6, 209.0, 196.4 ohm       4.11, 3.45
cascode, 130:1, gate 0.25 V over vb  211.8, 214.6, 202.6 ohm       4.12, 3.45
R_hp 31 % longer (x 1.3 at tt)       202.4, 203.6, 194.2 ohm       3.61, 3.09
===================================  ============================  ============================

The larger tail alone costs the ratios through the pair's output conductance.
The cascode takes that conductance off the pin, so the tail can rise and both
R_neg and the nominal ratio pass their rows, but with the high-pass mode
running the crystal then saw only 72 ohm at the centre codes at tt, against 228
with the present core and a row of 90. The cascode takes about 0.3 V of the
pin's headroom, and the high-pass mode's 1.35 V differential swing holds both
devices out of saturation for more of its cycle. The full-tail supply current
also rose from 0.99 to 1.39 mA at tt. The cascode was not taken. A cascode of
lower threshold or a lower cascode gate would give back some headroom, and a
tail share that rises with temperature was not tried.

A longer R_hp raises x, so the gate takes more of the swing in phase and R_neg
passes 180 ohm at every corner, but the high-pass mode grows with it (1.43 V
differential at codes 0,0 at tt) and the crystal then saw 35 ohm under it at
codes 0,0 and 119 ohm at the centre, so it was not taken either. With a 0.6 pF
trim of the fixed MIM on top, the tuning bench put the centre at 3.87 ppm at tt
and the trim reach at 8.99 ppm at ss_cold, and with 1.05 pF at 2.06 ppm and
11.7 ppm (samples 0, schematic).

A smaller coupling MIM, the lever that took the ratios from 2.8 to 3.8, was
tried once more: 1.5 pF with R_hp 18 % longer to hold x and a 110:1 tail to
hold G. At tt the loopgain bench's open-loop part read the nominal ratio at
3.88 (3.88 at the centre, 4.01 at codes 0,0) and the all-code ratio at 3.36,
and the negres bench read 163.7 ohm at ff_hot (scratch copy, schematic; the
tone runs were stopped by the bench's time-out). That makes three recorded
attempts at the nominal ratio, with 4.12 from the cascoded pair as the best
figure and 3.88 as the best that keeps every other row of the core, so the row
stays listed at 3.78 with its best figures.

Whole-circuit run time
----------------------

The first whole-circuit run at 150 points a cycle timed out after 30 minutes.
ngspice spends about 6.5 minutes setting up the kit's models for the arrays and
the logic (1.3 and 1.7 minutes alone), and the sparse solver was not the limit
(KLU changed nothing). At 150 points a cycle 100 ns of the run took 26 s, at 60
points 16 s. The bench now uses 60 points a cycle, which the trapezoidal rule
allows because no frequency is read from it.

The whole bench with 50 settling cycles took 59 minutes and 3.9 GB a corner, so
CI took 79 to 84 minutes. READY had fallen 5.9 cycles into the ss_cold run and
risen again only at 14.6 cycles, because the detector's hold and smoothing
nodes started from their operating point while the regulator's filter was
preset. The bench now presets vpeak and the hold node to the levels that a
60-cycle run of the detector alone settles at for the seeded swing, starts
CLK_OUT low, and settles for 10 cycles. With the inputs driven through kit
buffers and 1 kohm and UPDATE launched by a flip-flop on CLK_OUT, a scratch run
at ss_cold counted 200 of 200 cycles, loaded the word on UPDATE and took 47.5
minutes, 43.5 of them in the transient, at a peak of 3.86 GB (signoff sim of
the whole bench, schematic, beside two other whole-circuit runs). Two
restructurings of the decoder (a prefix chain for the fine segments and a
two-level coarse decode) and a Yosys mapping without the non-inverting cells
gave 2,375 to 2,555 transistors against the 2,458 of the present netlist, so the
decoder was left as it is. In the CI run, with all three corners and the other
benches on 8 cores, the whole bench took 49.0 minutes at tt, 47.0 at ss_cold
and 50.5 at ff_hot, at a peak of 3.86 GB, so it is still above its 45-minute
budget and is listed.

A profile of the bench at tt (a scratch copy cut to four cycles, schematic,
ngspice's own timing) found that before the transient began ngspice had spent
8.6 minutes setting up decks: 99 s expanding the arrays' kit models for the
pin network's .ac, 21 to 25 s for each of eight driven runs, and 223 s
expanding the whole deck. The whole deck was then read in ngspice's pipe mode
at the bench's start, beside the driven runs, taking its three presets and the
crystal's seed by alter commands once they were known. Because a .ic value
can't be altered, each preset node is held by a source through a switch that
opens at 20 ps, as .ic holds it in the operating point. The pin network's .ac
runs beside the first four driven runs. In a run of the whole bench at ff_hot
(signoff sim, schematic, alone on the machine) the transient then began 4.4
minutes after the bench started, and the bench took 50.3 minutes, 46.3 of them
after the driven runs, with 200 of 200 cycles and the word loaded on UPDATE.
Against the CI run's 50.5 minutes nothing was gained, because the transient
itself ran 4 minutes slower than in that run. Three 20-cycle decks run side by
side at ff_hot took 267 to 298 s of transient for the same circuit, so a run's
time moves by about 10 % with what else the machine runs. In the next
sign-off run (.ci/run on a clean clone) the three corners' whole decks were set
up at once beside the pin network's .ac and the other benches, and the machine
ran out of memory, so the kernel stopped the ff_hot deck during its set-up. The
whole deck is now the batch deck with its .ic presets again, run after the
driven runs, so a corner holds one large deck at a time as before, and pipe
mode, which served only the overlap, was removed. Only the pin network's .ac
still runs beside the first driven runs. A run at tt with the deck set up
beside the driven runs took 48.4 minutes (200 cycles, word loaded on UPDATE,
signoff sim, schematic).

The logic is now mapped by ABC on a copy of the kit's Liberty file whose
areas are the cells' transistor counts, and the fine decode takes each
sub-group from the segment's own threshold (segment at least k) instead of
an equality. The netlist fell from 2,458 to 2,216 transistors, and an Icarus
run of the RTL against the gate netlist over all 65,536 word pairs, each
loaded by UPDATE, found no difference (scratch bench, kit Verilog models).
Three 20-cycle decks at ff_hot, one in pipe mode with the new netlist, one in
batch mode with it and one in batch mode with the old netlist, took 269, 267
and 270 s of transient, a difference within the machine's run-to-run spread.

Measured per time point, the logic is a large share after all. A 300 ns
transient of the whole deck took 29.8 s and 1,517 Newton iterations, and the
same deck with the logic removed and the array lines held by sources took
12.5 s and 1,160 (scratch decks at tt from the operating point, schematic). The
logic alone, with every input static, cost 6.1 ms an iteration with bypass on
and the same with it off, so ngspice evaluates every BSIM4 device of the static
logic at every iteration. The decoder's size is therefore the lever, but the
present netlist already maps 254 lines at about 6.9 transistors a line,
registers included, and the 10 % that the transistor-costed mapping took off
was within the machine's run-to-run spread.

Those decks take 134 accepted and 50 rejected time points a cycle, against
the 60 that the largest step allows. A deck of the analog blocks alone with
ideal capacitors for the arrays takes the same points, and they gather around
the edges of CLK_OUT, so the squarer's edges set the step through the
truncation error at trtol 1.5. Raising itl4 in that deck changed nothing, and
vntol of 10 and 100 uV in the whole deck changed neither the points nor the
time. A chgtol of 1e-13 cut the points by 40 % but spread single periods of
CLK_OUT over 2.1 % against 0.9 % in the same analog-only deck, so it was not
taken. Each Newton iteration of the whole deck costs about 11 ms, 57 times
one of the analog-only deck, and the devices of the arrays and the logic
account for the difference.

Most of the set-up was ngspice expanding the arrays' nested subcircuits. Each
unit was a subcircuit with its sizes as parameters, placed by a segment
subcircuit with parameters of its own, and ngspice took 44.5 s to expand both
fine arrays that way against 4.4 s for the same 2,048 MIMs and switches written
flat with literal sizes (scratch decks at tt, operating point only). The
generator now writes both arrays flat. An .ac of both fine arrays gave the same
admittance to ten digits. Set up for an operating point, the whole deck took
192 s with the nested arrays and 16 s flat, and its peak fell from 3.70 to
3.24 GB (scratch copies of the whole deck at tt). A 300 ns transient of each
took 56 and 51 s, so the transient itself barely moved.

With the flat arrays the whole bench took 49.6 minutes at ff_hot (46.6 of them
in the transient, 3.25 GB) and 43.0 at ss_cold (39.7, 3.25 GB), with 200 of 200
cycles and the word loaded on UPDATE at both (signoff sim, schematic, each
beside five to seven other single-thread runs). In those records and the tt
record before them, CLK_OUT's periods were within 1 % from the fourth cycle and
READY was high from the second, and the window counted 200 cycles from a start
at 4, 5, 6 or 10 cycles alike, so the bench now settles for five cycles.
In the sign-off run that followed (.ci/run on a clean clone, all corners and
benches on 8 cores) the whole bench took 49.1 minutes at tt, 46.6 at ss_cold
and 53.4 at ff_hot, 45.2, 43.0 and 49.3 of them in the transient, at a peak of
3.25 GB, and counted 200 cycles at every corner, so it stays above its budget
and is listed.

The first run of the reworked bench at ss_cold stopped after its driven runs
with a TypeError, because a renamed time axis left one call reading the time
module instead of the record. A shortened scratch copy had replaced the driven
runs with fixed values and so never reached that call. The call now takes the
record's own axis, and the next ss_cold run completed.

Co-simulated decoder
--------------------

With the tuning logic as kit transistors the whole bench took 49.1, 46.6 and
53.4 minutes at tt, ss_cold and ff_hot at 3.25 GB each in the last sign-off
run, because ngspice evaluates every device of the static decoder at every
Newton iteration. The logic is now split after synthesis. The clock-gating
cell and the 16 word registers (17 cells, 476 transistors) stay kit transistor
netlists in logic/xtal_registers.spice, so that a runt on the gated clock meets
real clock pins. The 371 cells of the decoder after the registers run in
Icarus through one XSPICE d_cosim instance, compiled by make build from the
same synthesised netlist with the kit's Verilog cell models. The register
outputs enter it through adc_bridge at vdd/2, and the 254 lines leave it
through dac_bridge at 0 and vdd with 0.2 ns edges. logic/split_gates.py does
the split and writes both SPICE files and the decoder's Verilog. It stops if a
register is loaded from anything but a word bit on the gated clock, or if a
decoder cell reads anything but a register output.

The Liberty copy whose areas were the cells' transistor counts no longer pays
for anything, because the decoder no longer costs transient time, so ABC maps
on the kit's own Liberty file. The decoder went from 387 to 371 cells. An
Icarus run of the RTL against the split gate decoder over all 65,536 word
pairs, each loaded by UPDATE, found no difference (tests/test_cosim.py).

Four traps of ngspice 45 shaped the netlist:

* Only one Icarus simulation can run in an ngspice process. A second d_cosim
  instance stops with "This VVP simulation has already run and can not be
  reused", so one instance carries all 254 lines.
* An XSPICE instance line of 200 nodes or more in one vector fails with a
  realloc error or a segmentation fault (scratch decks of adc_bridge and
  dac_bridge with 199 and 200 lines). The d_cosim line with 16 inputs and 254
  outputs runs, so each dac_bridge takes the lines of one port of at most 32.
* The bridge lists each Verilog port's bits from the most significant one, in
  its inputs and outputs alike.
* d_cosim holds every output at 0 until Icarus reports a change, and a line
  that the reset sets never changes. The wrapper therefore sends each line as
  its difference from its reset level, and the lines that reset sets go
  through an inverting dac_bridge.

A scratch copy of the whole bench with a 20-cycle window at tt took 5.1
minutes in its transient at a peak of 2.14 GB, and both gated edges left the
registers at 32, 513 (signoff sim, schematic, beside other runs). tests/test_cosim.py
runs the transistor registers and the co-simulated decoder at tt through a
reset and four words loaded by UPDATE, and all 254 lines equal the reference
decoding at each of the five points (ngspice, schematic, about 40 s).

The whole bench then took 26.0 minutes at ff_hot, 22.4 of them in the whole
deck, at a peak of 2.14 GB, against 53.4 minutes and 3.25 GB with the logic as
transistors (signoff sim from a clean clone after make build, schematic, beside
the loopgain bench's tone runs for its first minutes). It counted 200 of 200
cycles, drew 839.75 uA with a drive level of 22.57 uW, loaded the word on
UPDATE with every register agreeing after the gated edge, and saw no gated
pulse without UPDATE. The supply current is within 1 uA of the 839 uA that the
transistor logic drew at ff_hot in the last sign-off run. In that run UPDATE
fell 0.5 ns before CLK_OUT began the rise that should have ended it, with the
launching flip-flop's clock low, so the clock gate gave one pulse where the
two-cycle request calls for two. The first pulse loaded the word. CLK_OUT and
UPDATE are written at every time point to clock_gate.txt so that the gate can
be traced alone.

The co-simulated decoder draws no supply current in the whole run. The kit's
Liberty file gives its 371 cells 0.59 nW of leakage at tt (about 0.33 nA at
1.8 V), against 0.19 nW for the clock gate and registers that stay in the
deck. The charge that switches the decoder and the array switch gates at an
update also comes from the bridges and not from vdd, which matters only in
the cycle after UPDATE. The register outputs carry no load from the decoder's
input pins, which moves their edges but not the clock gate's.

With the period qualifier in the detector, the first whole-bench runs with the
co-simulated decoder counted 200 cycles at tt but only 131 at ss_cold and 155
at ff_hot, because READY started low and rose only 74.3 and 50.6 cycles into
the run (signoff sim of the whole bench, schematic). Short runs at ss_cold and
ff_hot with the detector's nodes saved showed two causes. The operating point
left the supply check's latch and the PD delay near 0.7 V, so the PD delay held
the edge stage off for the first 1.3 cycles at ss_cold. Once they were preset,
the edge stage still saw no edge for a cycle, because the seeded motional
current starts from zero and charges the pins by its own amplitude, so the
differential swing ran from -1.0 to 0.03 V at ss_cold and crossed zero only
after several cycles. The old detector is AC-coupled and did not notice, but the
edge stage's gates sit on the pins. In both cases a half-period timer expired
and started the qualifier's hold of 3.8 us. The bench now presets the supply
check, the PD delay, both timers and the hold node to the levels that a running
oscillation leaves them at, as it already did for vpeak and the peak hold node,
and starts the pins offset by the seeded swing's own amplitude the other way.
Short runs of 40 cycles then counted 40 of 40 at ss_cold and ff_hot, with the
timers below 0.39 and 0.61 V and the hold node at the supply throughout
(scratch copies of the whole bench, schematic). In silicon the crystal's swing
grows over thousands of cycles from a centred start, and a PD release only
delays READY, which the detector bench's release case covers.

CI time budget
--------------

The sign-off run on a clean clone of the commit that co-simulates the decoder
took 81 minutes on 8 cores. The spans between the first and last file of each
bench's run folders in that run (wall time beside the other benches, so an
upper bound of each run's own time) were about 217 core-minutes for the 33
tuning runs (up to 8.1 minutes each), 128 for the three whole runs (41 to 44
minutes each), 56 minutes of wall time for the three loopgain runs at two
single-thread tone jobs each (about 112 core-minutes), 18 for pulling, 14 for
the regulator, 12 for the 90 squarer runs and about 15 for the rest. That sums
to about 520 core-minutes, at least 65 minutes on 8 cores, against the 240
core-minutes that the 30-minute aim allows, so the aim is missed. The tuning
runs, not the whole bench, are now the largest share, and the whole bench
starts only after about 40 minutes of the other benches.

Tuning bench
------------

The final amplitude sits where the core's large-signal conductance turns
positive. At tt it moves from -232 uS at 0.30 V a pin to +160 uS at 0.35 V
(-1.04 pF to +1.51 pF of running capacitance), because the regulator turns the
tail down within 30 to 50 mV of vpeak. A straight line between driven runs 0.1 V
apart put the centre at 8.87 ppm, and 0.05 V spacing gave 5.19 ppm. The bench
now adds driven runs inside each interval that holds a crossing, and with five or
six of them the centre at tt agrees to 0.003 ppm between runs.

The first version took each line's admittance with the line on as its step, so
the running admittance read as zero. A line's step is now its difference from
the all-off baseline, and a test covers it.

The fixed MIM was sized from estimates of the pads, wiring and blocks, and the
centre codes run at C_T 9.954 pF at tt, 4.33 ppm low, where the model needs
9.478 pF (tuning bench, schematic). Taking 1.188 pF a pin off the fixed MIM
(7.012 to 5.823 pF) put the centre at 0.27 ppm at tt and the trim reach at
23.2, 14.7 and 11.7 ppm at tt, ss_cold and ff_hot (tuning bench at each
corner, samples 0, schematic). In the sign-off run that followed, the loopgain
bench read crystal_under_high_pass at -623 ohm at tt at codes 0,0, against
209 ohm before, with the high-pass mode at 8.76 MHz, close to a third of
26 MHz, and the reading over the first and last 80 % of the window at -666
and -548 ohm. The trim was taken back until the tone reading at those codes
is understood, so trim_reach stays listed.

Pulling and regulator benches
-----------------------------

A final amplitude found by one wide secant across the regulator's bend gave
0.021 ppm of pulling at tt. The bench now closes in with pairs 10 mV apart before
it compares SQ_PD low and high. The first held points of the regulator bench
sat at 180 uA of tail instead of about 440 uA, so the bench refines once around
the solved point.

Scratch runs outside the sign-off command need its .spiceinit (ngbehavior=hsa).
Without it the pin level came out 10 mV off at tt.

The pulling figure follows the formula through the core's running capacitance.
Taking C_L straight from the driven runs' total admittance, with the final
amplitude found again both ways, gives a result 30 to 45 % larger at tt and
ff_hot (0.0187 and 0.0223 ppm). The bench prints it as large_direct_ppm
and judges the largest of the three figures.

Loop-gain bench
---------------

With one gate broken and the other half closed, the measured gain mixes the
differential loop gain D with the common-mode one C as (D - C + 2CD)/(2 + C - D).
It still reaches 1 where D does, but above D = 2 it folds to 180 degrees, and at
tt the crystal mode showed no 0-degree point near 26 MHz. The bench now breaks
both gates and drives them in antiphase, so it measures D.

The mode ratio was 2.66 at tt and 2.52 at ss_cold (scratch runs of the loopgain
bench, schematic, full tail), nearly flat over the codes, against the 4 of the
specification and the plan's estimate of about 5 at the centre. An .ac
breakdown of the pins' conductance at the centre codes at tt (scratch decks,
schematic) found the cause:

========================================  ============  ============
Source on the pins (differential)         at 4.1 MHz    at 26 MHz
========================================  ============  ============
coupling MIM into R_hp and the gate       9.3 uS        194 uS
pair output conductance                   28.7 uS       28.7 uS
PMOS load and R_L                         14.3 uS       14.3 uS
squarer, detector and arrays              0.3 uS        5.7 uS
========================================  ============  ============

The coupling network loads each pin with about 2 pi f x c C_c / (1 + x^2), where
c is the gate's share of the swing, and at 26 MHz that is more than the
crystal's own loss at the centre (145 uS). The plan's nodal calculation left it
out. With it, the ratio formula gives 2.85 at the centre, as measured. At codes
63,1023 the ratio cannot pass about 4.4 even with no loss besides the crystal's.

Each attempt to raise the ratio, from scratch runs of the loopgain bench's
open-loop part (schematic, full tail, ratios at the centre, 0,0 and 63,1023):

===============================================  =====================  =====================
Attempt                                          tt                     ss_cold
===============================================  =====================  =====================
none (C_c 6 pF, 70:1 tail)                       2.84, 2.66, 2.75       2.69, 2.58, 2.51
x from 0.99 to 0.8 (R_hp shorter)                2.85, 2.66, 2.80       not run
R_L four times longer, PMOS load at L = 4 um     2.88, 2.72, 2.77       not run
C_c 2 pF, R_hp scaled to keep x, tail 90:1       3.78, 3.88, 3.30       3.59, 3.86, 2.98
===============================================  =====================  =====================

x is already at its best near 1, because both modes fall together below it, and
the load resistance removes only about 8 uS. The smaller coupling MIM is the
lever that works, and it landed. It lowers the gate's share of the swing from
0.8 to 0.6, so the tail went from 70:1 to 90:1 to hold the pair's G, and the
full-tail current rises by a quarter. The all-one load was not made smaller,
because the coarse range at ss_cold has 0.6 ppm to spare. The row stays open at
3.3 (tt), short at the high-load codes. Reaching 4 there needs a loss below
about 30 uS besides the crystal's, while the devices alone take 48 uS, so it
needs a change of the core's topology (a second-order coupling network, or
capacitive degeneration between split pair sources).

The test tone for the crystal's resistance under the high-pass mode was first
read from the difference of two runs, with and without the tone. The tone pulls
the high-pass mode's frequency by about 10 kHz at the centre codes at tt, so the
mode's harmonics did not cancel, and the readings moved by hundreds of ohms with
the window (from -285 to 273 ohm at the centre codes). The bench now runs the
tone in both signs, so the mode cancels from half their difference, and fits the
tone by least squares together with its sidebands (the tone's phase plus k times
the mode's) and with the mode's small change of timing and size. The sidebands
of even order are strong, because the pair's incremental gain pulses twice in
each cycle of the mode: with the 2 pF coupling MIM at the centre codes at tt the
10th-order image sat 0.36 MHz from the tone at 16 % of its size. The mode's
frequency also wanders by 0.4 % over 4 us, so the sidebands follow the mode's
phase taken from its crossings rather than a fixed frequency. Over windows of
2.4 to 3.2 us the reading then stays within 4 % (scratch readings of the
loopgain bench's records at tt, schematic). A sideband closer to the tone than
one cycle of the window leaves the reading undecided, and the bench stops.

With the 6 pF coupling MIM the crystal saw -51 ohm at codes 0,0 and 368 ohm at
the centre while the high-pass mode ran (tt, schematic). At codes 0,0 that mode
swung 1.33 V differential and held the pair switched for most of its cycle, so
the crystal could not have grown through it there. With the 2 pF MIM the
readings are 209 ohm at codes 0,0 and 206 to 214 ohm at the centre.

With the fixed MIM trimmed to 5.823 pF (before the core's pin-to-pg MIM) the
reading at codes 0,0 at tt fell to -623 ohm. The high-pass mode ran there at
8.76 MHz, and its third harmonic sat 0.3 MHz from the tone. The tone pulls the
mode's phase in step with itself, and the pulled third harmonic returns a share
at exactly 26 MHz that absorbs energy. That share is linear in the tone: a tone
ten times smaller (1 uA) pulled the mode by 3 degrees instead of 31 and still
read -639 ohm, so the reading is the circuit's, not the fit's. Cases with 1.2 to
1.6 MHz between the third harmonic and 26 MHz read 209 to 257 ohm (scratch runs
of the loopgain bench at tt, schematic). A trim of the present fixed MIM by the
same 1.188 pF would put the mode at 8.80 MHz at codes 0,0, so the centre trim
waits until the running high-pass mode is moved at least about 1 MHz from
26/3 MHz at every corner, for example by the high-pass network's time constant.
The running mode sits at 8.2 to 8.8 MHz at codes 0,0, well above the 5.5 MHz
that the .ac sweep gives, so only the transient places it.

The 10 uA tone itself pulled the mode by 31 degrees in that case and moved a
normal reading by about 4.5 % (257.5 against 246.3 ohm at codes 0,0 with the
5.823 pF MIM and the present core). The bench now injects 1 uA, which is as low
as the integration noise allows (0.33 uA spread the reading over 8 % of the
window), prints the pull between the two tone signs for each code pair, and
refuses a reading whose pull passes 5 degrees. With the present fixed MIM it
read 228.5 ohm at the centre codes and 225.8 at codes 0,0 at tt, with pulls of
1.0 and 0.6 degrees.
At ss_cold it read 297.4 and 118.7 ohm, and at ff_hot 645.2 and 92.0 ohm, where
the first and last 80 % of the window read 83.3 and 89.9 ohm and the high-pass
mode ran at 11.2 MHz at codes 0,0 (signoff sim, schematic). The bench took 32
minutes at ff_hot beside two other runs, against about 18 at tt in the sign-off
runs before the circuits' last changes, with the same time step.

The loopgain bench took 32 minutes at ff_hot, because its four tone transients
ran one after the other in one ngspice deck, each 5.4 us long. Each tone code
and sign is now a deck of its own on one thread, and the bench runs the four
tone decks and the sweep deck in parallel. The tone window was cut from
4.0 us to 3.2 us (1.4 to 4.6 us), after the same 1.4 us of settling, so that its
first and last 80 % (2.56 us each) stay within the 2.4 to 3.2 us over which the
readings agreed within 4 % at tt. At ff_hot the 4.0 us window had read 92.0 ohm
at codes 0,0 while its first and last 80 % read 83.3 and 89.9 ohm, so
crystal_rneg_under_hp_ohm is now the smallest of the three readings at each
code, and all three are printed. The agreement check between the sub-windows
and the refusal of a tone that pulls the mode by more than 5 degrees are kept.

The bench then read (signoff sim, samples 0, schematic, beside other runs on
the machine):

=======  ========  ===============  ==================  =====================  =====================
Corner   Bench     Slowest tone     Peak memory a job   Centre codes, ohm      Codes 0,0, ohm
                   deck                                 (full, first, last)    (full, first, last)
=======  ========  ===============  ==================  =====================  =====================
tt       6.2 min   6.0 min          1.80 GB             230.3, 230.4, 229.9    221.6, 223.0, 218.8
ss_cold  7.1 min   6.6 min          1.80 GB             296.8, 296.6, 296.7    116.7, 117.1, 117.7
ff_hot   4.9 min   4.7 min          1.77 GB             645.1, 644.0, 644.9    83.3, 86.2, 79.5
=======  ========  ===============  ==================  =====================  =====================

In those runs the four tone decks ran at once, so the bench held about 7.2 GB.
Because the sign-off runs the three corners beside each other and beside the
whole bench, the bench now runs two decks at a time, which bounds a corner near
3.6 GB and about 14 minutes, and its time-out is 30 minutes.
The tones pulled the high-pass mode by 0.05 to 1.25 degrees.

At ff_hot the row now reads 79.5 ohm at codes 0,0 and is missed. The readings
there do not hold the 4 % found at tt. The two tone decks of codes 0,0 at
ff_hot were run again to 7.4 us (scratch copies of the bench's decks,
schematic), and their first 4.6 us gave the bench's 83.3, 86.2 and 79.5 ohm
again. Windows of 3.2 us read 79.5 ohm from 2.04 us, 93.3 ohm from 2.6 us,
94.0 ohm from 3.4 us and 90.8 ohm from 4.2 us, and the window of 1.4 to 5.4 us
read 92.0 ohm, as in the earlier signoff sim run. The regulator node rose from 0.229 V at
1.4 us to 0.239 V at 4.6 us and then held within 0.3 mV, so the spread is not
the settling alone. Its cause has not been found. Those runs used the detector
before its edge stage. In the sign-off run after the edge stage landed (.ci/run
on a clean clone, schematic) the bench read 103.07 ohm at codes 0,0 at ff_hot as
the smallest of the three windows, so the row is met there, with the spread of
readings against the window's place still unexplained.

High-pass mode at start-up
--------------------------

What failed: with one full tail for every code, the crystal can't start at
ff_hot near coarse 20, fine 512. There the running high-pass mode (clipped, about
2.5 V peak to peak differential) puts its third harmonic on 26 MHz, locks it to
the crystal's current and takes the crystal's energy. The loopgain bench read the
crystal only at codes 0,0 and the centre, where the mode ran at 11.2 and 8.1 MHz,
and the whole bench starts from a crystal seeded near its final amplitude.

The loopgain bench now reads the crystal where the mode lies nearest 26/3 MHz. It
times the running mode at codes 0,0, 16,512 and 32,512, fits 1/f^2 of the mode
against the coarse code, and runs the arm seeded to 20 uA rms at the code where
three times the mode meets 26 MHz and at the code below. The reading is the
power that the pins deliver to the arm over its mean square current, over whole
beats of the mode's third harmonic with the arm: over part of a beat a scratch
run at coarse 21 read 185 ohm from 1 to 3 us and -343 ohm from 1 to 4.2 us. At
ff_hot (signoff sim of the loopgain bench, schematic with the fine array's
estimated plate wiring) the mode ran at 9.162 MHz at 16,512, the nearest code
was 23, and the mode locked at 8.652 MHz at 22 and 23 with the arm at -588.04
and -113.98 ohm. Attempt 2 below mends it.

Cause: the full tail gives the mode a small-signal loop gain above 1 at every
code up to 63,0 (1.866 at codes 0,0, 1.467 at 32,0 and 1.077 at 63,0 at tt;
1.815, 1.443 and 1.070 at ff_hot; scratch runs of the loopgain sweep,
schematic), and the mode's frequency falls as the code adds load, so at ff_hot
it passes 26/3 MHz between codes 16 and 32.

Attempt 1, taken back: a start-up ceiling on the tail (architecture, R41 and
R48). The 90 fingers were split into a base of 33 and groups of 2, 3, 2, 4, 4, 4
and 38 behind switches in series with their drains, closed by csel7, 15, 23, 31,
39, 47 or 55, or by READY, each level holding the mode's gain to at most 0.8 at
its lightest code (gain as fingers^0.85). The loopgain bench then found no mode
at codes 0,0, 16,512 or 32,512 at any corner and read crystal_start at 201.48,
141.73 and 273.71 ohm (tt, ss_cold, ff_hot; 196.06 at ff, 1.9 V, -40 C),
crystal_under_high_pass at 361.2, 259.07 and 485.01 ohm and nominal mode ratios
of 4.04, 3.75 and 4.21 (signoff sim and a CI run, schematic). negres held at
180.57, 186.29 and 164.43 ohm. But in the CI run the whole bench's transient took
59 minutes at each corner against 36 before, the run took 121 minutes against
its 120 (with a 50-minute loopgain run of the crossings beside its first
hour), and at ff_hot the whole circuit counted a register clock pulse that
UPDATE did not call for (cycle 61.19), so stray_clock_pulses and update_applied
failed there. The slower transient is not traced; a likely path is the switched
nodes between the tail groups and their series switches, a few femtofarads
behind tens of ohms, which are much faster than anything else in the circuit.
A ceiling switched at the groups' gates instead, pulled to ground when off, would
add no such node.

Attempt 2, taken: the same ceiling, switched at the groups' gates. Every
group's drains stay on the tail node. A 1 um pass device ties a group's gate to
tailgate while its line or READY is high, and two 1 um pull-downs in series
ground it while both are low, so the switches add no node to the signal path.
In signoff sim of the loopgain bench (schematic with the fine array's estimated
plate wiring, KLU) no mode ran at codes 0,0, 16,512 or 32,512, so the bench read
the crystal at 56,0 and 55,1023. At ff_hot it read crystal_start at 273.98 ohm
at 55,1023 (no mode) and 585.23 ohm at 56,0 (mode at 6.789 MHz, 20 whole beats),
crystal_under_high_pass at 485.33 ohm and nominal mode ratio 4.21; at ff,
1.9 V, -40 C (the crossings' configuration) 196.17 and 535.99 ohm, with
crystal_under_high_pass at 356.23 ohm. The bench took 14.7 minutes at ff_hot,
because the tone decks no longer carry a clipped mode.

The whole bench at ff_hot (signoff sim, schematic) counted 200 cycles, applied
the update on its due edge, and counted no stray register clock pulse and no
register mismatch, with 50.7 minutes of transient. The tree without the ceiling,
run beside it with the same solver options, took 51.5 minutes and counted one
stray pulse at cycle 61.19 and update_applied = 0, as attempt 1 did in its CI
run. So neither the slower transient nor the stray pulse came from the ceiling:
the transient's time depends on the machine and its load (35 to 53 minutes in
earlier CI runs of the same circuits), and at ff_hot the stray pulse comes and
goes with small numerical changes. There UPDATE rises about 0.01 cycle after the
CLK_OUT edge that launches it, at 60.72, and the pulse comes half a cycle later,
so a hold race at the logic's clock gate is the likely path; it is not traced.

In the CI run of this core (.ci/run on a clean clone, schematic, 99 minutes
in all) the loopgain bench found no mode at codes 0,0, 16,512 or 32,512 at any
corner, and read crystal_start at 201.64, 141.83 and 273.98 ohm at 55,1023
(tt, ss_cold, ff_hot). At 56,0 the mode ran at 4.387, 3.431 and 6.789 MHz and
the arm read 263.76, 276.21 and 585.23 ohm. crystal_under_high_pass read
361.40, 259.19 and 485.33 ohm, and the nominal mode ratio 4.04, 3.75 and 4.21.
The whole bench counted 200 cycles at every corner, with the update applied,
no stray register clock pulse and no register mismatch (transient 46.7, 44.6
and 47.9 minutes), and negres read 164.44 ohm at ff_hot. The codes between
those read were not run one by one.

At the five crossings of the sign-off corners (signoff sim of the loopgain
bench in crossings/komet_xtal_crossings.toml, samples 0, schematic) no mode ran
at codes 0,0, 16,512 or 32,512 either, so the bench read the crystal at 56,0 and
55,1023:

=================================  ==========  ==========  ============  ==============  =============
Crossing                           Mode, 56,0  Arm, 56,0   Arm, 55,1023  Under the mode  Nominal ratio
=================================  ==========  ==========  ============  ==============  =============
ss, 1.7 V, 85 C                    5.239 MHz   455.52 ohm  201.91 ohm    356.76 ohm      3.98
ff, 1.7 V, 85 C                    5.317 MHz   336.97 ohm  194.07 ohm    348.46 ohm      4.00
ff, 1.9 V, -40 C                   4.004 MHz   535.99 ohm  196.17 ohm    356.23 ohm      4.21
ss, 1.7 V, -40 C, res and cap low  5.560 MHz   707.58 ohm  238.16 ohm    417.60 ohm      4.20
ff, 1.9 V, 85 C, res and cap high  4.648 MHz   130.98 ohm  156.46 ohm    288.12 ohm      3.67
=================================  ==========  ==========  ============  ==============  =============

crystal_start holds at every crossing, least at 56,0 with fast transistors
against high resistors and capacitors (130.98 ohm, row 90). The nominal mode
ratio misses its 4 there and at ss, 1.7 V, 85 C, as it does at ss_cold.

What failed next: the CI run of the tree that first read crystal_start, with
one full tail, did not finish within CI's 120 minutes. Cause: the loopgain
bench then ran four tone decks and two seeded-arm decks of 4.6 us each through
the clipped mode, about 15 minutes a deck two at a time, so it held two cores a
corner for about 50 minutes, while the whole bench (51 to 56 minutes a corner on
this machine) waits behind the tuning bench's 33 runs and the squarer's 90,
whose rows come first. Fix: with the ceiling no tone deck carries a running
mode (3 to 4 minutes a deck), and every configuration now solves with KLU, which
ran the tuning bench's arrays deck 2.2 times and a tone deck 1.5 times as fast.
The CI run above then took 99 minutes; the whole bench started 37 minutes into
the chip's sign-off.

Stability bench
---------------

The stability bench breaks each loop at a gate node, carries the operating
point across the break through 1e9 H, injects the test signal through 1 F, and
loads the sensed side with replica gates of the devices that were moved. At
the reset codes with the tail at full current and the fixed MIM trimmed by
1.188 pF a pin (signoff sim, schematic) it read:

=======  ==================  ===================  ==================
Corner   Detector amplifier  Squarer first stage  Core common mode
=======  ==================  ===================  ==================
tt       95.6 deg, 84.6 MHz  44.3 deg, 50.0 MHz   25.6 deg, 3.27 MHz
ss_cold  95.8 deg, 52.7 MHz  74.7 deg, 8.5 MHz    26.0 deg, 3.06 MHz
ff_hot   96.7 deg, 117 MHz   44.2 deg, 82.6 MHz   27.5 deg, 3.66 MHz
=======  ==================  ===================  ==================

With the untrimmed fixed MIM the core's loop read 25.2, 25.6 and 26.9 degrees
at tt, ss_cold and ff_hot. The core's common-mode loop is short, as the hand estimate of 14 to 23 degrees
said, because pg carries 5 to 7 pF of gate behind R_L. In scratch copies of the
netlists, a MIM of 31.5 um (about 2 pF) from each pin to pg gave 96.4 to 97.0
degrees, 0.5 pF gave 64.4 and 1 pF 86.1 (tt only), and 13 fF across each of the
squarer's feedback resistors gave 78.2 to 87.9 degrees. Neither mend is in the
circuits yet. Because pg stays still in the oscillation mode, a pin-to-pg MIM
adds its whole value to the pin, so the fixed MIM must give up the same amount,
and the squarer's mend turns its first stage into a capacitive-feedback
amplifier whose duty cycle and pulling must be taken again.

The core now has a MIM of 22.2 um (1.0 pF) from each pin to pg, and the fixed
MIM gave up the same 1.0 pF a pin (7.012 to 6.013 pF). The stability bench
(signoff sim, schematic, untrimmed centre) read the common-mode loop at 86.3
degrees at tt, 89.7 at ss_cold and 84.5 at ff_hot, crossing at 4.8 to 5.0 MHz,
and the tuning bench at tt put the centre at 4.333 ppm, as before the change.

The squarer's self-biased first stages held only 44 degrees at tt and ff_hot,
because their output pole, set by the 500 kohm feedback resistor against the
inverter's own output resistance and the second stage's gate, sits at the
loop's 50 MHz crossing. A MIM of 2 um (9 fF) across each feedback resistor puts
a zero near 35 MHz, and the stability bench then read 76.8, 77.2 and 83.4
degrees at tt, ss_cold and ff_hot. Over ten mismatch samples the squarer bench
read the duty cycle at 49.35 to 50.70 % at tt, 48.76 to 51.61 % at ss_cold and
49.51 to 50.78 % at ff_hot, and the pulling bench read 0.0188, 0.0051 and
0.0136 ppm (signoff sim, schematic). A smaller feedback resistor reached 55
degrees at ff_hot only near 170 kohm and widened the duty spread at ss_cold
more, and a larger coupling MIM or a shorter first stage fell short at tt
(scratch decks with the stability bench's break and replica load).

Corner crossings
----------------

make crossings runs each block's own bench once at the crossings that the three
sign-off corners do not reach (crossings/komet_xtal_crossings.toml, signoff sim,
samples 0, schematic, with the core's pin-to-pg MIM and the squarer's feedback
MIMs). The bias came up to its operating point (ratio 1.00) at every crossing.
These runs came before the core's start-up ceiling, and make crossings has not
run since; the loopgain bench's crossings with the ceiling are under
high-pass mode at start-up.

=================================  =========  ==========  =========  ==========  =======  ===============
Crossing                           R_neg      Trim reach  Centre     Fine range  Duty     Detector errors
=================================  =========  ==========  =========  ==========  =======  ===============
ss, 1.7 V, 85 C                    180.7 ohm  17.0 ppm    3.86 ppm   10.01 ppm   50.16 %  0
ff, 1.7 V, 85 C                    179.0 ohm  19.2 ppm    2.89 ppm   10.55 ppm   49.96 %  0
ff, 1.9 V, -40 C                   178.7 ohm  no figure   no figure  no figure   50.07 %  0
ss, 1.7 V, -40 C, res and cap low  152.6 ohm  12.6 ppm    18.06 ppm  13.02 ppm   49.92 %  0
ff, 1.9 V, 85 C, res and cap high  195.6 ohm  6.39 ppm    14.17 ppm  10.57 ppm   49.97 %  0
=================================  =========  ==========  =========  ==========  =======  ===============

R_neg misses its 180 ohm at three crossings, worst with slow transistors
against low resistors and capacitors (152.6 ohm), where x falls the most, so
that crossing is the case that a mend of negative_resistance must hold. The
trim reach misses at fast transistors against high passives, where the centre
sits 14.2 ppm low, as at ss_cold. The centre frequency row binds at tt only,
and its figures at the crossings are given for the trim. At ff, 1.9 V and
-40 C the tuning bench stopped, because the sum of the lines' steps missed a
direct run of a code pair by 0.230 % against its 0.2 % check, so that crossing
gave no tuning figures. The squarer's duty cycle stayed within 0.17 % of 50 %
and the detector made no error at any crossing. The misses are listed in
signoff/pending.

Start-up
--------

make startup-record runs the analog blocks with the array lines held at the
reset codes from 5 % of the final amplitude at tt, with the motional arm
scaled by 100 (L1 divided and C1 multiplied, R1 and f_s kept), so the crystal
grows 100 times faster than it would (records/startup.toml, signoff sim,
schematic, 500 cycles). The high-pass mode starts first and swings 1.05 to
1.13 V differential over the first 1.5 us while READY stays low. The crystal's
motional current grows from 0.059 mA with a time constant of about 1.3 us
through it, READY rises at 2.27 us, and in the window ending at 2.69 us the
crystal's 26 MHz swing (0.41 V) passes the rest of the pins' swing (0.10 V),
after which the high-pass mode stays near 0.1 to 0.2 V. Scaled back by 100, READY
rises after about 227 us. That figure is an upper bound, because only the
crystal's growth scales: the regulator and the detector keep their own time
constants. For the same reason the regulator lags the scaled crystal, the
motional current overshoots to 1.90 mA at 6.9 us and is back at 0.92 mA by
19.2 us while the regulator's control settles, so the overshoot is larger than
a real start-up would give.

Whole-circuit oscillation
-------------------------

The first whole-circuit run at tt counted 13 good cycles. CLK_OUT skipped
edges because the squarer's edge pulses (about 0.4 ns at L = 0.5 um) were
shorter than the bench's largest time step of 0.64 ns. A squarer bench at that
step failed the same way, and with the delay chain at L = 2.5 um it measured
49.5 to 50.5 % at the three corners. The seed was also above the final
amplitude, so the crystal's amplitude fell over the window, and it now starts at
0.85 of it. In the sign-off run the amplitude holds at every corner and READY
stays high, but 172 (tt), 171 (ss_cold) and 165 (ff_hot) of 200 cycles counted.

No cycle was lost. In the tt record of that run the crystal's own zero
crossings were steady to 0.01 %, while single CLK_OUT periods read -1.4 to
+1.6 % off in an alternating pattern, so 27 cycles fell outside the 1 %
window. Timing the edges on the simulator's own points instead of the 60-point
grid changed nothing (173 cycles in a second run at tt, whose amplitude reading
on the uneven points also fell by 0.07 %, so the bench went back to the grid).
The simulator itself
steps across each CLK_OUT edge in about 0.6 ns, so the edge lands anywhere within
that step. A squarer deck driven at 26 MHz with the same largest step shows the
same spread (periods up to 1.4 % off) at the default trtol of 7, 0.08 % at
trtol = 2 and 0.015 % at trtol = 1, at 1.7 and 2.2 times the points. A smaller
largest step helps less (0.67 % at 120 points a cycle), and so does a tighter
charge tolerance (1.0 % at chgtol = 1e-15, 1.4 % at 1e-16), or a switch element
on CLK_OUT that makes ngspice place points at its crossings (1.4 %). The error
follows the relative tolerance, not the step across the edge.

In the whole deck trtol = 2 cost 2.4 times the transient time of a 30-cycle run
at tt with the Sparse solver that ngspice uses by default (927 s against 557 s
with setup). With KLU and device bypass the same run took 510 s, and neither
moved the squarer deck's periods (0.083 % against 0.084 %). A whole run at
trtol = 2 with KLU and bypass then counted every cycle within 1 % at tt (largest
0.17 %) and ss_cold (0.41 %), but 18 outside at ff_hot (up to 1.53 %, single
edges up to 0.7 ns early). The squarer deck at ff_hot shows the same: 1.56 % at
trtol = 2, 0.065 % at 1.5 and 0.011 % at 1 (1.19 and 1.41 times the points of
trtol = 2). The whole bench runs at trtol = 1.5 with KLU and bypass (scratch
runs, schematic).

The same runs found two faults in the bench itself. A window of 200 periods held
only 199 whole cycles from one rising edge to the next, so the count could never
reach the 200 that the row asks for. The window is now the first 200 cycles that
begin after the settling cycles, and the run goes on 2 cycles past it for the
last cycle's end. And the amplitude reading took the mean of the samples as the
zero line, which the simulator's own uneven points bias: the motional current at
ss_cold read 1.027 mA where a fit at 26 MHz gives 1.061 mA. The reading now
halves the mean peak-to-peak swing.

The bench now judges the crystal's amplitude by its motional current, not by the
pins' swing. With the 10 us regulator filter the pins' swing follows the core's
capacitance while the filter settles from its seed: at ff_hot the motional
current rose 1.9 % over the window while the pin swing fell 4.6 % (0.739 to
0.705 V differential), and at tt and ss_cold both rose.

In the ss_cold run at trtol = 2 the fine word reached fine line 80 at the first
falling edge of CLK_OUT after the word changed, ten cycles before UPDATE
(update_applied = 0), while tt and ff_hot loaded it on UPDATE. The logic alone,
driven by the CLK_OUT record of that run around the change, at the same options
with and without bypass, did not load it (scratch decks, schematic). In the
sign-off run at trtol = 1.5 the word was loaded on UPDATE at all three corners,
so that early load went with the looser tolerance; how it arose was not traced.

In that sign-off run (.ci/run on a clean clone, schematic) the whole bench
counted 200 of 200 cycles at tt, ss_cold and ff_hot, with the motional current
rising by 1.8, 1.2 and 1.9 % over the window and READY high. The run at tt took
59 minutes, 53 of them in the transient, and the whole sign-off run 84 minutes.

The whole-circuit run at tt took 53 minutes in that sign-off run, and a later
run at tt passed 60 minutes and was stopped by the time-out. The
time-out is now 100 minutes. Each time point evaluates the 2,174 switch
devices of the two arrays and the logic's 2,458 transistors besides the analog
blocks, at 60 points a cycle over 250 cycles.

With the 2 pF coupling MIM the sign-off run counted 171 (tt), 168 (ss_cold) and
0 (ff_hot) cycles. At ff_hot the amplitude read 0.836 V differential at the
window's start and 0.712 V at its end, and the count was zeroed. This was first
put down to the seed. It is the amplitude regulator (next section): the amplitude
swings with a period of about 30 cycles, and the window opened near a crest.

The whole bench first took its pins' resting level from a 20 us transient of
the core and detector alone. With no arrays and no crystal on the pins the
high-pass mode ran in that transient, and the level came out 1.37 V at tt with
the 2 pF coupling MIM, against 0.996 V from the operating point of the same
blocks (scratch runs at tt, schematic). The driven runs then swung the pins
about the wrong level. The bench now takes the level from the operating point
that the tuning, pulling and regulator benches share.

Early load of the fine word
---------------------------

In one whole-circuit run at ss_cold with trtol 2 (trapezoidal rule, KLU, device
bypass), the fine word reached fine line 80 ten cycles before UPDATE. Two traced
runs of the same case to cycle 135, one with bypass and one without, did not
repeat it, and both loaded the word on UPDATE (scratch copies of the whole bench
at ss_cold, schematic). Both showed the clock gate's latch flipping in a single
accepted time step, of 325 to 378 ps after steps of 641 ps, about 1 ns before a
falling edge of CLK_OUT, with CLK_OUT at 1.70 V, UPDATE at 0 V and no device of
the cell able to pull its state node down. Nodes inside the cell alternated by
2 to 3 mV from point to point just before each flip, which is the trapezoidal
rule ringing. Each flip sent a full-height pulse to the registers: three in 238
falling edges with UPDATE low over both runs, at different times in each, so
one landing in the ten cycles between the word change and UPDATE has a chance
of about 12 % a run. The cause is numerical, not device bypass and not the
circuit. CLK_OUT had no runt or slow edge, so the logic is unchanged. Because a
flip that lands while the word is unchanged does no harm and shows nowhere else,
the whole bench now counts the register clock pulses that UPDATE did not call
for and prints them beside update_applied. A short scratch run of the whole
bench at tt with the sign-off run's trtol of 1.5 (12 cycles, schematic) showed
one such flip too, with CLK_OUT steady at 1.800 V, 0.8 ns before the falling
edge that followed UPDATE's rise. It loaded the new word half a cycle before the
gated edge was due, after UPDATE, so update_applied still read 1. The CI run of
the committed bench counted no such pulse at tt and ss_cold and one at ff_hot,
again on the falling edge that followed UPDATE's rise (cycle 61.19, UPDATE at
60.71), and loaded the word on UPDATE at every corner.

The clock gate was then traced alone (make clock-gate-trace, benches/clock_gate_trace.py),
with the 16 register clock pins as its load, at ff_hot. On a clean clock whose
fall time was swept from 0.2 to 4 ns it gave no stray pulse and held GCLK
below 3 mV while the clock was low. On the CLK_OUT and UPDATE recorded at every
time point in the whole bench's ff_hot run with the co-simulated decoder
(CLK_OUT rising in 0.47 ns and falling in 0.38 ns, 10 to 90 %), it gave no stray
pulse with the whole bench's solver settings or with trtol 1, reltol 1e-4,
bypass off and 2,000 points a cycle. In that whole run UPDATE fell from 1.90 to
0.09 V in one accepted step of 0.23 ns, 0.86 ns before CLK_OUT crossed
mid-supply, with CLK_OUT at 0 V, and then rang by 0.1 V from point to point,
so the gate saw UPDATE low at the second edge that the two-cycle request called
for and gave one pulse instead of two. The kit flop that launches UPDATE, traced
alone with the same recorded CLK_OUT and its request, switched at both rising
edges under both settings. The early moves of UPDATE and of the gate's latch
are therefore numerical, a flip of a latch's state node in the large deck, and
not the circuit, whose gate gives no stray pulse on the edges that the squarer
delivers. The logic is unchanged. The whole bench now judges update_applied at
the clock edge due after UPDATE (the line must hold until it and change within
a quarter cycle after it), and prints stray_clock_pulses, every gated pulse
that no due edge called for, runts above a quarter of the supply included, a
row of at most 0 at every corner.

Amplitude regulator fast loop
-----------------------------

In the ff_hot record of the sign-off run with the 2 pF coupling MIM, the pin
voltage carries sidebands 0.9 MHz either side of 26 MHz, and its 10-cycle
amplitude swings between 0.65 and 0.87 V differential, while the crystal's
motional current holds to 0.6 %. The tt record shows sidebands 0.65 MHz away,
9 % deep, and ss_cold none. A reduced oscillator (bias, core, detector and
crystal, with an ideal capacitor of the whole bench's pin network on each pin;
scratch decks, schematic) shows the cause. With the regulator's filter free,
the tail swings between 220 and 590 uA in a sustained 0.87 MHz cycle at ff_hot,
and at tt it rings down over about five cycles. With the filter held, the
amplitude is steady.

The pin swing is the motional current over the pins' capacitance, and that
capacitance follows the tail current at once (-4.2 pF/mA at tt) while the
motional current holds. So the regulator closes a second, fast loop around the
pins besides the one through the crystal's envelope. The envelope model left it
out: its loop crossed near 10 kHz, where the regulator's 190 kHz pole costs
little, and it gave 85.9 to 93.5 degrees. The regulator bench now fits the
pins' capacitance as it fits R_neg, adds the fast path (124 V/A at tt, 3.9
around the loop above the envelope), and takes the detector from its measured
step response, which matched one pole to 2 degrees at the crossing. That moves
the margin at tt to 51.9 degrees at 574 kHz, but at ff_hot it still reads 92.9
degrees, so the model still misses the lag that sustains the ff_hot cycle
(scratch runs of the regulator bench at tt and ff_hot, schematic). The driven
runs hold the pins' swing, so a lag between the tail and the pins' capacitance
does not show in them. The PMOS loads' shared gate, fed through R_L, is one
candidate; it is not checked yet.

A regulator filter ten times slower (25 pF in fourteen plates of 30 um) held the
amplitude steady over 1000 cycles at tt, ss_cold and ff_hot in the reduced
oscillator, from a start 0.15 V off its settled filter voltage, and the regulator
bench gives 95.2 (tt), 115.7 (ss_cold) and 114.8 (ff_hot) degrees with the fast
path, crossing at 71, 19 and 42 kHz (scratch runs, schematic). That filter is
in the design now. A 10 us filter does not settle in the 45 to 200 cycles of the
tuning, pulling and whole benches' driven runs, so those runs now hold the core's
vpeak input at the level the detector settles at for the run's amplitude (a
60-cycle run of the detector alone), which is the state the regulator settles
in. With the old filter the 45-cycle tuning runs had not quite settled either:
held, the centre offset at tt reads 4.33 ppm instead of 2.78 and the fine range
10.06 ppm instead of 10.84 (scratch run of the tuning bench at tt, schematic).
The whole bench found the final amplitude at tt at 0.2973 V a pin with the
filter at 0.634 V, where the reduced oscillator settles (0.635 V).

Held at its settled state, the regulator turns R_neg from 646 to 7 ohm between
0.280 and 0.303 V a pin at tt, and three pairs of the pulling bench did not
bracket the final amplitude within 10 mV. It now allows six, and the whole bench
halves its bracket down to 10 mV.

A known-answer test of the detector's step-response reading found its settling
check too weak: it compares the spread of the window's last tenth with the whole
step, so a response cut off 1 us after the step, still 15 % short, passes. The
test stays in as an expected failure and the item is listed; the regulator
bench's 48-cycle window holds seven to eight detector time constants.

The regulator bench still read 92.9 degrees for the 2.5 pF filter at ff_hot,
and a closed loop with that filter and the real arrays at the reset codes rang
at about 560 kHz with a damping ratio near 0.04 (make regulator-loop, 150
cycles, schematic). The common-mode loop through the PMOS loads' shared gate was
measured first. It rings at 2 to 5 MHz but moved the margin by only 1.3
degrees, so it was not the missing lag. The fast path's gain was a third short
instead. The bench took the pins' capacitance from driven runs that assume an
8 pF load (12.3 pF at ff_hot), while the crystal sees 7.6 pF. The model also
lacked the fast path's own lag, which carries the pins' common level into the
detector, and the regulator's stronger and later response with the pins
swinging (10 % more gain and about 6 degrees more lag at 1 MHz than at rest).
The bench now measures all three with the crystal model holding the motional
current and the tail nudged by 27 uA. The model reads the 2.5 pF case at 38.6
degrees, crossing at 720 kHz, and the 25 pF filter at 100.7 (ff_hot), 103.3 (tt)
and 112.0 (ss_cold) degrees (signoff sim of the regulator bench at each corner,
schematic). A damping ratio of 0.04 corresponds to about 5 degrees, so the model
still reads the ringing case as more stable than the closed loop shows. The 2.5
pF case is kept in tests/cases/ with a test that the model reads it below 45
degrees. With the 25 pF filter the closed loop relaxed without ringing at
ff_hot over its 150 cycles, too few to give a damping figure.

Fine array layout
-----------------

``layout/fine_array.py`` draws one pin's fine array from the sizes in
``circuits/fine_array.spice``: 32 by 32 units in a ring of 132 dummy units,
255 by 229 um. Each unit is a MIM with its own switch under its bottom plate.
The switch's gate runs on metal1 to the unit's own column channel, whose twelve
metal2 tracks carry ten lines between two grounded tracks. Metal1 bus lines
above and below the array join a line's two columns, the inner column pairs'
lines nearest the array, so that no track crosses another pair's bus line. The top plates are joined
by one metal4 strip over each active column, over the MIM only, and by rails
above and below the array. The dummies have both plates and the switch on vss,
and LVS drops them.

Every column pair (c, 31 - c) holds a small and a large segment (k and 31 - k),
the pairs taken in bit-reversed order across the array. Each line of 2 to 16
units is placed in point-symmetric pairs about the array's centre, so its
centroid is the centre and a linear gradient cancels. Within a segment the rows
are dealt so that the 16-unit line and the rest of the segment have nearly the
same mean square distance from the centre (84.3 and 86.3 rows squared), which
holds the carry from 15 to 16 against a quadratic gradient. A line of one unit
(sub-group 0, and the 32nd unit on a full line) can't sit on the centre. Those
two units of a segment take a mirrored pair of positions in the middle rows, up
to 15.5 columns off the centre. A gradient of 0.3 % across the array moves such
a step by 0.16 %, half the unit's mismatch sigma.

The first extraction (Magic, capacitance only) found 0.52 fF from each plate
to the pin, from a metal4 mesh that crossed the bottom plates' margins, and
about 1 fF from each plate to ground. The metal4 strips now cross only the
kit's least margin of 0.14 um, which left 0.25 fF. With rows at 3.5 um the
plates of neighbouring rows were coupled by 0.10 to 0.11 fF (133 fF in all),
and the array was no longer the sum of its lines: the tuning bench's line sum
missed the direct code pairs by 0.69 % at tt against its 0.2 % check. A
metal2 screen between the rows changed the extracted coupling by 6 %. A
grounded metal3 grid around every unit, 1.34 um from each MIM as capm.11 asks,
took it to 16 fF in all, and the line sum then missed by 0.079 % (tuning bench
at tt, extracted fine array, schematic elsewhere). The grid set the row pitch
to 5.0 um and adds about 0.3 fF from each plate to ground. Units sized for the
plate wiring reach 1.94 um and 0.875 um switches, which broke capm.11 and
licon.14 at that pitch, so the rows are now 5.1 um and the gate contact sits
0.05 um higher.

Each unit's plate carries about 0.95 fF to ground, 0.17 fF to its line,
0.03 fF to other plates and 0.25 fF to the pin, besides its switch (median of
the extraction). The units are sized with 1.15 fF from the plate to ground and
the lines and 0.25 fF from the plate to the pin, which gives MIMs of 1.490 to
1.940 um and a fixed MIM of 5.002 pF a pin. The array's top-plate strips and
rails hold 0.41 pF of each pin's route, so the top's estimated pin wire is
0.59 pF. ``circuits/fine_array_estimated.spice`` is the view that the chip's
configuration simulates: the devices of ``circuits/fine_array.spice`` with these
loads as ideal capacitors on every plate and 0.41 pF from the pin to ground.
LVS compares the drawing with the devices alone.

``signoff/komet_xtal_drawn.toml`` runs the tuning bench on the drawn array's
extraction, every other block on its schematic, and judges the tuning rows of
the specification there. Its mismatch samples are not run, because each
tuning run on the extraction takes about 8 to 10 minutes.

The first drawn array kept the sizes of a schematic without the plate wiring.
On its extraction the tuning bench read fine ranges of 8.487, 9.643 and
8.518 ppm at tt, ss_cold and ff_hot, coarse ranges of 19.864 and 19.805 ppm at
tt and ss_cold, and the centre 6.39 ppm low at tt (signoff sim of the drawn
configuration, top's pin wire 0.59 pF). With every line off a pin held
8.880 pF against 7.675 pF on the schematic at tt, and every line's step was
about 12 % smaller, because each off unit's MIM sits in series with its plate
wiring. No chip bench saw this, because all of them simulated a fine array
with no wiring. The units, the fixed MIM and the top's pin wire are now sized
for the wiring, and the schematic view carries it.

Sized for the plan's fine target of 11.5 ppm either side of mid code, the
drawing read 10.077, 10.957 and 10.145 ppm, but the estimated view read
9.977 ppm at ff_hot. At the cap-low corner the MIMs shrink by about 11 % and
the plate wiring does not, so the wiring takes a larger share of each step.
The target is now 11.9 ppm. The tuning rows then read as below (signoff sim of
both configurations at each corner, samples 0, 5.1 um rows).

==========================  ============================  ============================
Row                         Extracted, tt / ss_cold / ff  Estimated, tt / ss_cold / ff
==========================  ============================  ============================
Fine range (ppm)            10.413 / 11.290 / 10.503      10.395 / 11.278 / 10.344
Coarse range (ppm)          20.931 / 20.644 / 23.789      20.979 / 20.682 / 23.833
Fine step, smallest (ppm)   0.01103 / 0.01153 / 0.01084   0.01094 / 0.01126 / 0.01072
Fine step, largest (ppm)    0.03412 / 0.04133 / 0.03363   0.03327 / 0.04136 / 0.03527
Largest coarse step ratio   0.0580 / 0.0520 / 0.0653      0.0585 / 0.0524 / 0.0659
Centre offset at tt (ppm)   4.499                         4.420
Trim reach (ppm)            16.432 / 7.869 / 15.130       16.559 / 7.997 / 15.066
==========================  ============================  ============================

With the 11.9 ppm sizing the loopgain bench read crystal_under_high_pass at
86.02 ohm at ff_hot at codes 0,0 (row 90), against 103.07 ohm for the fine
array without wiring (signoff sim, schematic, both). The arrays alone do not
account for it. Driven on one pin at 11.2 MHz with 0.69 V, as the high-pass
mode swings them, the pin networks at codes 0,0 of both sizings lost 8.73 and
9.13 uS at 26 MHz to a 10 mV tone (scratch decks at ff_hot, tone in both
signs). What moves is the whole chip's conductance at 26 MHz while the mode
runs, which the bench reads from its tone, and it does not follow the sizing
smoothly. The loopgain bench read at ff_hot at codes 0,0 (signoff sim, the
fine array's schematic view with the wiring that each sizing assumes):

===========  ==============  =================  ==========  =========  =============
Fine target  Wiring model    Codes 0,0 (model)  Mode        Chip       Reading (ohm)
===========  ==============  =================  ==========  =========  =============
11.5 ppm     no wiring       +43.40 ppm         11.233 MHz  -0.081 mS  103.07
11.5 ppm     1.15 / 0.25 fF  +43.52 ppm         11.158 MHz  -0.075 mS  99.68
11.5 ppm     fitted to side  +43.53 ppm         11.159 MHz  -0.074 mS  96.63
11.56 ppm    fitted to side  +43.64 ppm         11.166 MHz  -0.059 mS  73.22
11.7 ppm     fitted to side  +43.89 ppm         11.181 MHz  -0.066 mS  84.58
11.9 ppm     1.15 / 0.25 fF  +44.24 ppm         11.203 MHz  -0.066 mS  86.02
===========  ==============  =================  ==========  =========  =============

The fitted model took each plate's wiring as 0.362 + 0.465 fF/um times its side
to ground and lines and 0.027 + 0.136 fF/um times its side to the pin, from the
extraction. On the estimated view the fine range at ff_hot read 9.977 and
9.987 ppm for the two 11.5 ppm sizings and 10.036 ppm at 11.56 ppm, so no
sizing of the set holds both rows there. The 11.9 ppm sizing holds every
tuning row on both views with 3 % to spare and is kept.

The scatter in that table is the loopgain bench's own error, not the
sizing's. The tone decks of codes 0,0 at ff_hot were run again outside the
bench (the bench's decks with the sign-off's .spiceinit, schematic), once with
a 0 V source in series with every block on the pins, and with the bench's
time step of 1/40 of the tone's period, a half and a quarter of it:

==================================  =========  ===========  =============
Tone decks, codes 0,0, ff_hot       Step       Mode         R_neg (ohm),
                                                            smallest window
==================================  =========  ===========  =============
11.9 ppm sizing, bench's deck       1/40       11.203 MHz   86.02
Same, a 0 V source at each block    1/40       11.203 MHz   88.54 (full)
Sizing before wiring, bench's deck  1/40       11.233 MHz   103.07
Same, a 0 V source at each block    1/40       11.233 MHz   71.17 (full)
11.9 ppm sizing                     1/80       11.205 MHz   88.88
Sizing before the wiring            1/80       11.234 MHz   86.20
11.9 ppm sizing                     1/160      11.206 MHz   89.89
==================================  =========  ===========  =============

Adding sources that carry no voltage moved a reading by up to 31 %, and the
two sizings swapped places. With the step halved they agree within about
3 %, and a quarter step moves the wired sizing's reading by 1 % more, so the
reading has converged near 89.9 ohm, and the sizing before the wiring reads
2 to 3 % lower, not higher. The sources showed where the error lies: the
pads, the pin wire and C0 are plain capacitors, yet at the bench's step each
read a conductance at the tone, 1.15 degrees of phase in one run and
0.19 degrees in the other, the same angle for all three. The tone's voltage
is read with that phase error, and the pins' susceptance at 26 MHz (about
0.87 mS at codes 0,0) is thirteen times the conductance under test (about
68 uS), so one degree moves R_neg by about 20 %. These runs did not isolate
how the step makes the error; a likely path is that the running mode's sharp
edges set the time points of each run, and the two runs whose half
difference holds the tone fall on different points.

The mode also mixes the tone strongly: its second harmonic moves the tone to
26 MHz - 2 f_mode (3.6 MHz), where the pins carry 1.1 to 1.2 times the tone's
own swing, which the bench's fit takes out as a sideband. Tones at 25 and
27 MHz read the chip's conductance as -76 and -60 uS against -66 uS at 26 MHz
(wired sizing, bench's step), so the conductance under the mode falls with
frequency.

crystal_under_high_pass therefore misses at ff_hot at codes 0,0 on the wired
sizing, by about 0.1 ohm on the converged reading, and by more on the sizing
before it; the plate wiring did not cause the miss. A halved step would
double the tone decks' time (23.7 minutes for the bench at ff_hot in the last
CI run, against a 60-minute time-out), so the bench keeps its step until a CI
run covers the halved one, and the row is listed with both figures. The tt
and ss_cold readings were not run again at the finer steps. The
architecture's cure, a start-up tail that steps with the coarse code so that
the mode does not run at codes 0,0, is now built (high-pass mode at start-up).

Each line's capacitance step at tt, extracted against a schematic without
wiring, with the units sized for the 11.5 ppm target (fine_array bench, both
at tt):

======================  ==========  ==========  ==============
Lines                   Extracted   Schematic   Ratio
======================  ==========  ==========  ==============
sub-group 0, 1 unit     4.316 fF    4.786 fF    0.901 to 0.923
sub-group 1, 2 units    8.588 fF    9.571 fF    0.897 to 0.921
sub-group 2, 4 units    17.25 fF    19.14 fF    0.901 to 0.922
sub-group 3, 8 units    34.51 fF    38.29 fF    0.901 to 0.922
sub-group 4, 16 units   69.01 fF    76.57 fF    0.901 to 0.922
32nd unit (full lines)  4.306 fF    4.786 fF    0.900 to 0.922
======================  ==========  ==========  ==============

The capacitances are those of segment 0, and the ratio spans all 32 segments.
The wiring raises C_off more in the small units, so the ratio rises from
segment 0 to segment 31. The sizing model expects 0.883 and 0.920 for
segments 0 and 31, so its constant wiring term is 2 % heavy on the smallest
units. Within a segment the lines agree to 0.5 %: the 2-unit lines, which sit
in the outermost rows, are the low ones.

The array's own configuration, ``signoff/fine_array.toml``, runs DRC (Magic and
KLayout, no violation), LVS (2048 devices and 193 ports match) and the
fine_array bench on the extraction at the three corners. The bench reads the
pin's capacitance at 26 MHz with each line on alone, sums the lines into every
fine code and runs the four smallest and four largest steps again directly.
Off plates rest near 0 V, where the switch's capacitance moved by about
0.06 fF from one operating point to the next, so a summed step missed a
direct one by up to 1 % at ss_cold. A first version that ran all 1024 codes
directly did not finish in 15 minutes.

The mismatch samples still vary each unit of the extracted netlist. In the
tuning bench at tt with two samples (signoff sim, the 11.5 ppm sizes on
Magic's extraction), every one of the 191 fine lines changed against the
nominal run, the 63 lines of one unit by a sigma of 0.35 %, and the lines of
2, 4, 8 and 16 units by 0.21, 0.14, 0.15 and 0.09 %, close to one over the
square root of their units. The extraction keeps each unit a MIM instance of
its own, so each draws its own mismatch.

The planted layout fault (``tests/faults/bus_via_one_column.patch``) drops the
via from each bus line to the track of its second column, which leaves those
units' gates floating. The fine array's LVS catches it.

The chip's benches simulate the estimated view, not the extraction, because
the extraction costs the transients too much. A 1 us transient of one fine
array alone, driven at 26 MHz with its lines held by sources, took 12.9 s on
the schematic and 27.5 s on Magic's extraction (13,482 capacitors). With the
couplings to the held lines folded into ground (4,415 capacitors) it took
15.9 s, and the tuning bench at tt read the same figures to the fourth digit.
A CI run that put every chip bench on that folded extraction, with the
11.5 ppm sizes, took 58.5 to 63.0 minutes a corner for the whole bench
(transient 51.9 to 56.2 minutes, peak 2.37 GB), and the machine's memory ran
down to 2 GB free while the three whole decks ran beside the loop-gain bench's
tone runs. In that run the whole bench also missed update_applied with one
stray register clock pulse at ff_hot. On the estimated view with the 11.9 ppm
sizing the whole bench at ff_hot met both, and register_mismatches, with 200
cycles (signoff sim, 49.7 minutes of transient beside nine other runs), so
those misses do not follow from the plate wiring. Their cause on the
extraction was not traced.

In the first CI run of the 11.9 ppm sizing the whole bench's transient took
48.9 to 52.9 minutes a corner against 33.7 to 36.3 minutes before, and the
tuning and loopgain benches at ff_hot ran past their time-outs of 10 and
30 minutes. In the CI run of the commit that traced crystal_under_high_pass,
with the same circuits, the transient took 34.8 to 36.3 minutes and the
loopgain bench 23.7 minutes at ff_hot, so the slower run's times do not
measure the cost of the estimated view's 3,073 capacitors a pin. The
time-outs are now 25 and 60 minutes, and the drawn tuning configuration runs
beside the chip's on the cores that its whole bench leaves idle.
