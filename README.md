# KOMET-XTAL

KOMET-XTAL is a 26 MHz differential digitally controlled crystal oscillator on SKY130 for a PMIC. It keeps the system reference running in idle and shares it with the radio. A cross-coupled NMOS core drives the crystal across XP and XN at its parallel resonance, switched MIM arrays on each pin set the load, a self-biased inverter squarer makes CLK_OUT and a Schmitt amplitude detector holds READY high while the swing is large enough. A 6-bit coarse word trims the crystal tolerance at the factory and a 10-bit fine word carries the AFC corrections, with steps well under 0.1 ppm.

```
                          VDD (1.7 to 1.9 V)
                              |
   PD ------------------> [gm_bias] --ibias--> [xtal_core] <-- HP_SEL[1:0]
                                                   |   ^ vpeak
   XP o----+---------------------------------------+---|---------+----------+
           |                                       |   |         |          |
   XN o----+---------------------------------------+---|---------+----------+
           |                 |                         |         |          |
    [coarse_array]x2   [fine_array]x2                  +---- [amp_detector] +--> READY
           ^                 ^                                   |
     CSEL[62:0]   FINE_FULL[30:0], FINE_SUB[159:0]          [squarer] <- SQ_PD
           ^                 ^                                   |
   COARSE[5:0], FINE[9:0], UPDATE -> [xtal_logic] <-- clk -------+--> CLK_OUT
   RST_N ------------------------->  (SystemVerilog, kit standard cells)
```

## Results

The table is copied from spec/table.md of `signoff run signoff/komet_xtal.toml`, run by `.ci/run` on a clean clone of the commit that takes the envelope model's pin capacitance and fast-path lag from a crystal run (verdict SIGNOFF OPEN, 73 minutes on 8 cores, 131 tests passed). Every figure comes from the schematic (transistor netlists with junction areas and estimated wire loads) at tt, ss_cold and ff_hot; none comes from an extracted layout or from the model. Each row that is missed or not measured stands in `signoff/pending` with its reason. In that run the whole circuit counted 200 of 200 cycles at every corner, with the crystal's motional current rising over the window and READY high, and the changed fine line held its old level until UPDATE and took its new one after. It drew 649 uA at tt (614 uA at ss_cold, 846 uA at ff_hot) with a drive level of 20 to 34 uW. The detector bench ramps the supply from zero and releases PD with the pins at rest, and READY stayed low through each and rose after each, with no error at any corner.

The whole bench's time and memory in that run, each corner on one thread beside the others:

| Corner | Bench | Transient | Peak memory |
|---|---|---|---|
| tt | 49.0 min | 44.6 min | 3.86 GB |
| ss_cold | 47.0 min | 42.6 min | 3.86 GB |
| ff_hot | 50.5 min | 46.0 min | 3.86 GB |

Every corner is above the 45-minute budget, and the miss is listed in `signoff/pending`.

Later commits added the stability bench with its feedback_margin row (25.2 to 26.9 degrees, set by the core's common-mode loop) and the nominal_mode_ratio row (3.78 at tt), and mapped the logic for the fewest transistors. Those figures come from single-bench runs named in the design notes, on the schematic. No complete sign-off run covers those commits: the one started on them ran the machine out of memory at ff_hot, and the change that caused it was taken back. A trim of the fixed MIM was also taken back, because in that run the loopgain bench read crystal_under_high_pass at -623 ohm at tt with it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine step, smallest at any coarse code | at least 0.005 | 0.01051 | ppm | ff_hot | 0.01051 | 0.01094 | met on the schematic |
| Fine step, largest at any coarse code | at most 0.06 | 0.03721 | ppm | ss_cold | 0.03228 | 0.03721 | met on the schematic |
| Fine step, smallest, under mismatch | at least 0.005 | 0.00973 | ppm | ff_hot sample 9 | 0.00973 | 0.01107 | met on the schematic |
| Fine step, largest, under mismatch | at most 0.06 | 0.0415 | ppm | ss_cold sample 9 | 0.03138 | 0.0415 | met on the schematic |
| Fine range either side of mid code, at the centre coarse code | at least 10 | 10.055 | ppm | tt | 10.055 | 10.774 | met on the schematic |
| Coarse range either side of the centre code | at least 20 | 20.574 | ppm | ss_cold | 20.574 | 24.068 | met on the schematic |
| Largest coarse step over the fine range at that code | at most 0.5 | 0.0676 |  | ff_hot | 0.0547 | 0.0676 | met on the schematic |
| Series negative resistance at both code extremes, load up to 13.9 pF with C0 | at least 180 | 164.51 | ohm | ff_hot | 164.51 | 186.43 | missed on the schematic |
| Loop gain at parallel resonance over loop gain at the high-pass mode, smallest over the centre codes and both code extremes | at least 4 | 2.9653 |  | ss_cold | 2.9653 | 3.5283 | missed on the schematic |
| Frequency pulling when the squarer powers down | at most 0.05 | 0.01666 | ppm | ff_hot | 0.00479 | 0.01666 | met on the schematic |
| Frequency pulling when the squarer powers down, stretch | at most 0.01 | 0.01666 | ppm | ff_hot | 0.00479 | 0.01666 | missed on the schematic (stretch) |
| Squarer duty cycle under mismatch | at least 47, at most 53 | 48.801 | % | ss_cold sample 8 | 48.801 | 50.768 | met on the schematic |
| Supply current, whole circuit running | at most 1000 | 649.2 | uA | tt | 649.2 | 649.2 | met on the schematic |
| Squared clock cycles of sustained oscillation in a 200-cycle window | at least 200 | 200 |  | tt | 200 | 200 | met on the schematic |
| Frequency offset from 26 MHz at the centre codes | at most 5 | 4.332 | ppm | tt | 4.332 | 4.332 | met on the schematic |
| Bias current after a supply ramp from zero, over its operating point | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model frequency offset against the transistors over the code map | at most 0.3 |  | ppm |  |  |  | not measured |
| Phase noise at 10 kHz offset, estimated by the model from .noise | at most -140 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Self-checking decoder bench failures | at most 0 |  |  |  |  |  | not measured |
| Unknown decoder outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the decoder flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Wrong READY states in the detector bench, 2 us after a rise and 20 us after a fall is due | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Offset of coarse codes 0 and 63 at fine 512 from 26 MHz, the smaller, so that any crystal within its tolerance can be trimmed | at least 10 | 7.6784 | ppm | ss_cold | 7.6784 | 16.688 | missed on the schematic |
| Phase margin of the amplitude regulation loop, from the envelope model | at least 45 | 100.65 | deg | ff_hot | 100.65 | 111.99 | met on the schematic |
| Incremental negative resistance at 26 MHz while the high-pass mode runs, without the motional arm, the smaller of the centre codes and codes 0,0 | at least 90 | 125.76 | ohm | ff_hot | 125.76 | 208.91 | met on the schematic |
| Changed fine line of the whole circuit holds its old level from the word change until UPDATE and its new one after | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

## Tools

The project needs ngspice 45, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at the typical, slow-cold and fast-hot corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Commands

Each command installs the Python packages it needs on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | the project's own tests, ending with a line `N passed, N failed` |
| `make whole` | the whole-circuit bench at tt (49 minutes on one thread in the CI run above, 45 of them in the 8.2 us transient) |
| `make crossings` | each block's own bench once at the crossings of the sign-off corners (crossings/komet_xtal_crossings.toml, outside CI) |
| `make startup-record` | a start-up from 5 % of the final amplitude at the reset codes at tt, with the motional arm scaled by 100 (records/startup.toml, outside CI, about 25 minutes) |
| `make regulator-loop` | the amplitude regulator's closed loop at ff_hot with the real arrays at the reset codes, outside CI (about 5 minutes) |
| `make ci` | `signoff run` on every configuration in `signoff/`, then `make test` (what `.ci/run` calls) |
| `make tables` | regenerates the gm/ID and inverter delay tables in `doc/tables/` |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the two top-level netlists |
| benches/ | ngspice decks, command benches and the crystal model |
| logic/ | the tuning logic in SystemVerilog and its synthesis script |
| komet/ | Python package: crystal equations, array sizing, decoding and the benches' measurements |
| signoff/ | configuration, the locked limits and the pending list |
| crossings/ | configuration of the corner crossings that CI does not run |
| records/ | configuration of the start-up record that CI does not run |
| tests/ | tests of the project's own measurement code, with cases and planted faults |
| doc/ | design review, design notes, sizing tables |
