Design review
=============

The plan was read before any design work by reviewers who had no part in it, and
again after each revision. They worked concrete cases by hand and with short
calculations from the crystal model, the kit's capacitor model and its Liberty
file. The table keeps each failing case, its severity, the fix taken into the
plan, and the bench or run that covers it. A cover marked *pending* is not built
yet and has its row in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A binary coarse array with the centre at 8 pF reaches only -18.5 ppm, and
       widening its LSB puts the all-zero step at 0.063 ppm.
     - Serious
     - 63 unary coarse segments graded along the pulling curve, decoded by the
       logic.
     - tuning bench, every corner
   * - R2
     - The unit MIM moves +25 % and -21 % over the cap corners, so a fixed load
       that does not track it gives 0.065 ppm steps at cap high.
     - Serious
     - The fixed load is MIM in the coarse array, and the fine LSB is set from the
       cap corners.
     - tuning bench at ss_cold and ff_hot, mismatch rows
   * - R3
     - One wide switch per thermometer segment has less drain junction per unit
       than a unit switch, so every 32-code boundary steps 1.13 to 1.66 LSB.
     - Serious
     - Every unit has its own switch, drawn identically.
     - fine_step_max on the extracted array (pending)
   * - R4
     - A 1 Mohm pull on an off unit's floating plate leaves bit 0 with 0.45 LSB.
     - Serious
     - The switch's own drain junction is the DC path, and no pull device is
       added.
     - fine_step_min and fine_step_max
   * - R5
     - A 2.5 MHz high-pass pole makes the high-pass mode as strong as the crystal
       mode (ratio 0.7 to 1.4 against 4).
     - Serious
     - x of 0.7 to 1 at 26 MHz, with the fixed MIM sized for the running state.
     - loop_gain_ratio (unmet, listed), negative_resistance
   * - R6
     - Without a tail the core's current rises with swing past 1 mA.
     - Serious
     - A tail source from the bias, set by an amplitude regulator.
     - supply_current at the final amplitude in the whole bench
   * - R7
     - A standard PMOS load puts the drains near 0.4 V at ss and -40 C.
     - Serious
     - pfet_01v8_lvt load, drains at 0.8 V or more at ss_cold.
     - whole bench at ss_cold, driven-sine run of the core at the crossings
   * - R8
     - A 23 us transient measures the seed, Gear integration kills the crystal, and
       the trapezoidal rule shifts its frequency by 329 ppm.
     - Serious
     - The whole bench seeds just below the final amplitude, uses the trapezoidal
       rule and reports no frequency. The crystal alone is checked against its
       decay rate.
     - whole bench, crystal known-answer test
   * - R9
     - 600,000 time points of the whole circuit do not fit in CI.
     - Serious
     - About 150 points a cycle, 50 cycles of settling and a 200-cycle window.
     - CI time of the whole bench, recorded in the README
   * - R10
     - Pulling had no allocation, and the squarer's input capacitance moves by 3
       to 4 fF when powered.
     - Moderate
     - 2 fF and 0.37 uS a pin for the row. The squarer's first stage stays
       powered, and neither squarer nor detector takes the core's bias.
     - pulling bench
   * - R11
     - Waking from PD at steady VDD was never shown, and a runt clock edge could
       load some registers and not others.
     - Moderate
     - The startup bench adds PD release at steady VDD and a 100 us ramp. The
       registers clock only on UPDATE.
     - bias_startup, decoder bench (pending)
   * - R12
     - A rounded L1 puts the crystal at +0.46 ppm at 8 pF.
     - Moderate
     - L1 is written once in the crystal model and read by the Python model.
     - test of the model's values against the crystal equations
   * - R13
     - The cap-high all-one load is above 13.9 pF.
     - Moderate
     - The negres bench judges the real all-one load, raised to 13.9 pF only
       where it falls short.
     - negative_resistance at ss_cold

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Tuning rows taken with the core's small-signal negative capacitance (7.65
       pF at the centre) put the running oscillator tens of ppm low with a fine
       range of a few ppm, while every row passes.
     - Serious
     - The fixed MIM is sized for the running state, and the tuning bench uses the
       core's driven-sine admittance at each code's own C_T.
     - every tuning row
   * - R15
     - The MIM that cancelled the small-signal capacitance moved the centre by
       +23 ppm at cap low, so coarse 63 reached only -7 ppm.
     - Serious
     - That MIM shrinks to about 2 pF a pin with R14, and the trim reach must be
       at least 10 ppm each way at every corner.
     - trim_reach row of the project's own configuration
   * - R16
     - The loop gain ratio was judged at the centre codes only, where it could
       pass.
     - Serious
     - mode_ratio is the smallest ratio over the centre codes and both code
       extremes. If it stays below 4 after three recorded attempts it stays
       printed as unmet.
     - loop_gain_ratio at every corner (unmet, listed)
   * - R17
     - A core bias that followed the coarse code would make a jump of about 17
       ppm up where a 0.7 ppm step down is due, unseen by a tuning bench that
       adds the arrays to one fixed part.
     - Serious
     - One bias and one HP_SEL setting serve every code.
     - coarse_step_ratio
   * - R18
     - READY was both latched and a level, and no bench read it.
     - Serious
     - READY is a level with hysteresis that falls when the swing is lost.
     - detector bench (errors row), whole bench requires READY high
   * - R19
     - Equal fine units under the kit's MIM mismatch give a largest step of 0.063
       ppm over ten samples.
     - Serious
     - 32 thermometer segments with graded units, the binary LSBs taken from the
       filling segment.
     - fine_step_max_mismatch at every corner, and on the extracted array (pending)
   * - R20
     - With one bias for every code the high-pass mode's own loop gain is at least
       2.0 at codes 0,0, so it can't be held below 1.
     - Serious
     - The crystal's incremental negative resistance at 26 MHz is measured while
       the high-pass oscillation runs, and must stay above 90 ohm.
     - crystal_under_high_pass row of the project's own configuration, loopgain bench at every corner

Third reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Clipping set the final amplitude, so the running capacitance followed the
       tail current and the largest fine step at coarse 0 rose to 0.051 ppm.
     - Serious
     - An amplitude regulator holds about 0.3 V peak a pin at every code.
     - regulator bench, whole bench, driven-sine runs of the tuning bench
   * - R22
     - The high-pass mode runs near 3 MHz with most of a volt a pin at power-up,
       and READY would report it.
     - Serious
     - READY and the regulator's sense sit behind a high-pass filter of second
       order that passes 3.5 MHz at least seven times less than 26 MHz.
     - 3.5 MHz case of the detector bench, start-up from 5 % recorded outside CI
       (pending)
   * - R23
     - The pulling budget left out the squarer's loss, worth 0.068 ppm for 1 uS a
       pin.
     - Moderate
     - 2 fF and 0.37 uS a pin for the row, both changes printed.
     - pulling and pulling_stretch
   * - R24
     - A READY that needs 11.5 us to rise passes its own bench and zeroes the
       whole bench's count.
     - Moderate
     - READY rises within 2 us and falls within 20 us.
     - detector bench
   * - R25
     - Clocking 131 flops every cycle costs 78 uA.
     - Moderate
     - The registers clock through the kit's clock-gating cell only on UPDATE.
     - supply_current, flow (pending)
   * - R26
     - 6,500 array devices and 131 registered decoded lines make the whole
       transient 30 minutes or more a corner.
     - Moderate
     - Each unit's DC path is its switch's junction, the logic registers its two
       words and decodes after them, and the bench saves only what it measures.
     - CI time of the whole bench, recorded in the README

Review of the first cut
-----------------------

The first whole circuit was reviewed when it landed, by reading its netlists,
benches and pending list, by rerunning its sign-off, and by reviewers who had no
part in it. Each case was shown with a run or a calculation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At codes 63,1023 the mode ratio is 2.97 to 3.53, and with no loss but the
       crystal's a first-order coupling network reaches at most 3.69 to 4.42
       there. Second-order networks, split-source degeneration and a split-gate
       load do no better.
     - Serious
     - No change of topology. loop_gain_ratio stays printed as unmet with its
       best figure and its three recorded attempts. The centre codes and codes
       0,0 must reach 4.
     - loop_gain_ratio, nominal_mode_ratio (pending)
   * - R28
     - R_neg at the high-load extreme is 164.5 ohm at ff_hot, because x falls to
       about 0.75 and the coupling divider passes 0.6 of the swing.
     - Serious
     - Raise R_neg at ff_hot, with the regulator's margin and the tail's
       headroom taken again.
     - negative_resistance (pending)
   * - R29
     - With PD low and the pins at rest, a 100 us supply ramp holds READY high
       from 29 to 56 us, and a 10 us ramp gives a 1 to 2 us pulse.
     - Serious
     - READY is held low by a supply-level check with hysteresis and while PD is
       asserted.
     - supply ramps and PD release of the detector bench (detector_errors)
   * - R30
     - With the 2.5 pF regulator filter a closed loop held a 0.87 MHz cycle at
       ff_hot, while the envelope model read 92.9 degrees there.
     - Serious
     - The model must read that case below 45 degrees before its figure counts,
       and a closed-loop transient of the fast loop confirms the figure at
       ff_hot.
     - amplitude_loop, the 2.5 pF test case of the model, make regulator-loop
   * - R31
     - A fine word loaded without UPDATE passes, because no row reads
       update_applied, and an early load seen at ss_cold with trtol 2 was not
       traced.
     - Moderate
     - update_applied is a row at every corner, judged from the word change to
       UPDATE and after it, and the early load is traced with bypass on and off.
     - update_applied, design notes
   * - R32
     - The whole bench drove its control inputs from ideal sources with 0.2 ns
       edges, and UPDATE rose at a fixed time whatever the phase of CLK_OUT.
     - Minor
     - Every control input comes through a kit buffer and 1 kohm, and UPDATE is
       launched by a kit flip-flop clocked by CLK_OUT.
     - whole bench
   * - R33
     - The whole bench took 59 minutes and 3.9 GB a corner, so CI took 79 to 84
       minutes, and whole runs beside other large decks were killed for memory.
     - Serious
     - Five cycles of settling with the detector's hold and smoothing nodes
       preset, CLK_OUT started low, and both arrays written flat for a set-up
       of seconds. Time and peak memory are printed by the bench at every
       corner.
     - CI time of the whole bench, recorded in the README
   * - R34
     - The centre codes sit 4.3 ppm low at tt, because the fixed MIM was never
       trimmed after the pin network was measured, which alone costs 6 ppm of
       trim reach at ss_cold.
     - Serious
     - Trim the fixed MIM and take the tuning rows again at every corner. A
       first trim was taken back, because it put the running high-pass mode's
       third harmonic near 26 MHz at codes 0,0 (design notes, loop-gain bench).
     - centre_frequency, fine_range, trim_reach (pending)
   * - R35
     - The detector's AC-coupled inverter amplifier, the squarer's self-biased
       first stages and the core's common-mode loop have no stability figure.
     - Moderate
     - A stability bench breaks each loop and prints its phase margin, at least
       45 degrees at every corner. The squarer has 9 fF across each feedback
       resistor.
     - feedback_margin
   * - R36
     - One switch a fine line puts the line's bottom-plate wire on the switched
       node, so the carry from 15 to 16 units grows to about 0.08 ppm and a
       1-unit line keeps 62 % of its step.
     - Serious
     - Every unit keeps its own switch beside it, in the drawn array too.
     - the fine array's own configuration, on its extraction; the chip's fine
       step rows still on the schematic array (pending)
   * - R37
     - A larger full tail adds about 22 uS of differential output conductance,
       which lowers every mode ratio by 0.2 to 0.3 at tt.
     - Moderate
     - Raise R_neg at ff_hot without that loss, and run the loopgain bench with
       any change of the tail.
     - negative_resistance, nominal_mode_ratio (pending)
   * - R38
     - The core's common-mode loop through the PMOS loads' shared gate carries
       5 to 7 pF behind R_L, and a two-pole estimate gives it 14 to 23 degrees
       of margin at 2.3 to 4.9 MHz.
     - Serious
     - Measure it in the stability bench and mend the core where it falls short.
       It is the first candidate for the lag that the envelope model missed.
       1 pF from each pin to pg gives 84 to 90 degrees.
     - feedback_margin, amplitude_loop
   * - R39
     - The detector's resistor-diode bias settles in under 0.1 us and tracks a
       slow ramp, so a bias-good term can't hold READY low, and no bench checked
       that READY comes back after a real power-up.
     - Serious
     - A supply-level check gates READY, and the detector bench applies the
       regulated sine after each ramp and PD release.
     - detector_errors
   * - R40
     - Scaled from the profile, the whole bench is about 45 minutes a corner,
       the budget's ceiling.
     - Moderate
     - The bench prints its minutes and peak memory at every corner, recorded
       from the CI run. The whole deck is set up beside the driven runs, and the
       logic is mapped for the fewest transistors. The squarer's edges set the
       time points, so the budget is still missed.
     - CI time of the whole bench, recorded in the README (pending)

Corner and trust landings
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - One full tail sized for 13.9 pF gives the high-pass mode a loop gain of
       1.9 at codes 0,0 at tt, so the mode starts first and runs hard-limited
       in the whole of the drains' headroom. Every attempt that added drive or
       headroom left the crystal 35 to 72 ohm under the mode.
     - Serious
     - A start-up ceiling on the tail that steps with the coarse code and is
       released once READY is high, a cascoded pair, a 1.5 pF coupling MIM with
       a longer R_hp, and then the fixed MIM's trim.
     - negative_resistance, nominal_mode_ratio, trim_reach (pending)
   * - R42
     - A running high-pass mode at 8 to 11 MHz holds READY high at tt and
       ss_cold, and its third harmonic passes any filter that passes 26 MHz.
     - Serious
     - READY is also qualified by the oscillation's period, from an edge stage
       of the detector's own ahead of its filter.
     - detector_errors with the mode cases
   * - R43
     - crystal_under_high_pass at ff_hot passed on its full window (92.0 ohm)
       while its sub-windows read 83.3 and 89.9 ohm.
     - Serious
     - The figure is the smallest of the three readings. The code whose running
       mode lies nearest 26/3 MHz is read once the core of R41 stands.
     - crystal_under_high_pass
   * - R44
     - update_applied passed a line that changed anywhere after UPDATE's own
       edge, so a stray register clock after UPDATE could not fail it.
     - Moderate
     - The line must hold until the clock edge due after UPDATE and change
       within a quarter cycle after it. Every gated pulse that no due edge
       called for is counted in a row at most 0.
     - update_applied, stray_clock_pulses, make clock-gate-trace (design
       notes)
   * - R45
     - The amplitude loop's margin comes from a model whose 2.5 pF case rang
       with a damping near 0.04 in a closed loop shorter than one period of the
       25 pF loop's crossing.
     - Moderate
     - A closed-loop run of at least five crossing periods at ff_hot, and the
       regulator bench bracketing the model at two or three filter values.
     - amplitude_loop (open, taken with the core of R41)
   * - R46
     - The trim-reach reason said the fixed MIM is sized at tt, while it was
       never trimmed and the tt centre sits 4.47 ppm low.
     - Minor
     - The reason states it. The loop-gain ratio's reason no longer reads as a
       fault of the sign-off, because the locked row names its three records.
     - signoff/pending
   * - R47
     - The static decoder's transistors set the whole bench's time (49, 44 and
       52 minutes in the CI run).
     - Serious
     - The decoder after the registers runs in Icarus through d_cosim, and a
       test shows its lines equal the RTL's after reset and after a load.
     - whole bench times, recorded in the README
   * - R48
     - Tail levels fixed by the coarse code can't keep the mode off and leave
       the regulator its range at ss_cold.
     - Serious
     - The decoded lines set only a start-up ceiling, released once READY is
       high.
     - crystal_start, the loopgain sweep at each code's ceiling; the running
       tail over the ceiling is not printed
   * - R49
     - The mode still starts over most of the highest level, where the crystal
       was never read.
     - Serious
     - The loopgain bench runs each code with its own ceiling and reads the
       crystal at 48,0, 56,0, 63,0 and the code nearest 26/3 MHz.
     - crystal_start at the code nearest 26/3 MHz, or at 56,0 and 55,1023
       where the mode runs at fewer than two codes read; 48,0 and 63,0 are
       not read
   * - R50
     - The period qualifier's edges and test case did not match the mode that
       runs (3.8 to 11.2 MHz, clipped, 1.0 to 1.4 V differential).
     - Serious
     - An always-on edge stage on both pins ahead of the filter, a timer
       centred for the fast corner, an expiry held for at least 2 us, and the
       recorded clipped mode in the detector bench.
     - detector_errors with the mode cases
   * - R51
     - With the registers co-simulated, a runt gated clock could not split a
       word.
     - Moderate
     - The clock gate, the UPDATE launch flop and the 16 registers stay kit
       transistor netlists, and the whole bench checks the register outputs
       against the word after every gated edge.
     - update_applied, stray_clock_pulses, register_mismatches
   * - R52
     - The CI budget summed to about 310 core-minutes against 240.
     - Moderate
     - The loopgain bench runs its tone transients as parallel single-thread
       jobs on a shorter window, and the budget is summed against the cores
       in the design notes.
     - CI time, design notes
   * - R53
     - The user documents named neither the 1.0 pF a pin of pad, ESD and board
       trace nor the CLK_OUT load that the duty cycle holds for.
     - Moderate
     - The README states both loads and asks for a buffer before a heavier
       CLK_OUT load.
     - tuning, pulling, whole and squarer benches' loads
   * - R54
     - Every chip bench simulated a fine array without its plate wiring, so
       the drawn array missed the fine and coarse ranges.
     - Serious
     - Units, fixed MIM and pin wire sized for the extracted wiring, which the
       schematic view carries.
     - tuning rows of komet_xtal_drawn
   * - R55
     - At ff_hot the crystal could not start at coarse 18 to 22: the running
       high-pass mode's third harmonic sat on 26 MHz.
     - Serious
     - A start-up tail ceiling stepping every 8 coarse codes, switched at the
       tail groups' gates and released by READY.
     - crystal_start, crystal_under_high_pass
