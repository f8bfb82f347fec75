# KOMET-XTAL

KOMET-XTAL is a 26 MHz differential digitally controlled crystal oscillator on SKY130 for a PMIC. It keeps the system reference running in idle and shares it with the radio. A cross-coupled NMOS core drives the crystal across XP and XN at its parallel resonance (until READY rises its tail is held to a ceiling that steps with the coarse code, so that the core's high-pass mode does not start below coarse code 56), switched MIM arrays on each pin set the load, a self-biased inverter squarer makes CLK_OUT and a Schmitt amplitude detector holds READY high while the swing is large enough. A 6-bit coarse word trims the crystal tolerance at the factory and a 10-bit fine word carries the AFC corrections, with steps well under 0.1 ppm.

The duty cycle holds with CLK_OUT loaded by at most four kit flip-flop clock pins and 0.27 pF of clock tree. Buffer CLK_OUT before a heavier load.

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

The first table is copied from spec/table.md of `signoff run signoff/komet_xtal.toml`, run by `.ci/run` on a clean clone of the commit that solves the fine array's own sign-off with KLU, after the core's start-up ceiling was switched at the tail groups' gates. That run ended SIGNOFF OPEN, every failed row standing in `signoff/pending`, and the whole `.ci/run` took 99 minutes. Every figure of the first table comes from the schematic (transistor netlists with junction areas and estimated wire loads, the fine array with the plate wiring of its drawing as estimated loads) at tt, ss_cold and ff_hot; none comes from the model. Each row that is missed or not measured stands in `signoff/pending` with its reason. Every figure assumes 1.0 pF from each of XP and XN to ground for the pad, ESD and board trace, besides the IP's own wiring. More pin capacitance lowers the centre frequency and narrows both tuning ranges. In that run the whole circuit counted 200 of 200 cycles at every corner, with READY high, the changed fine line held its old level until the clock edge due after UPDATE and took its new one within a quarter cycle, no register clock pulse came without UPDATE, and the 16 registers held the word after every gated edge. The detector bench drives the clipped high-pass mode at its recorded frequencies, ramps the supply from zero and releases PD with the pins at rest, with no error at any corner.

The whole bench's time and memory in that run, each corner on one thread beside the others, with the decoder co-simulated in Icarus:

| Corner | Bench | Transient | Peak memory |
|---|---|---|---|
| tt | 54.2 min | 46.7 min | 2.20 GB |
| ss_cold | 51.4 min | 44.6 min | 2.20 GB |
| ff_hot | 55.6 min | 47.9 min | 2.21 GB |

Every corner is above the 35-minute budget, and the miss is listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine step, smallest at any coarse code | at least 0.005 | 0.01077 | ppm | ff_hot | 0.01077 | 0.01108 | met on the schematic |
| Fine step, largest at any coarse code | at most 0.06 | 0.04328 | ppm | ss_cold | 0.03319 | 0.04328 | met on the schematic |
| Fine step, smallest, under mismatch | at least 0.005 | 0.01001 | ppm | ff_hot sample 1 | 0.01001 | 0.01161 | met on the schematic |
| Fine step, largest, under mismatch | at most 0.06 | 0.04381 | ppm | ss_cold sample 2 | 0.03255 | 0.04381 | met on the schematic |
| Fine range either side of mid code, at the centre coarse code | at least 10 | 10.345 | ppm | ff_hot | 10.345 | 11.28 | met on the schematic |
| Coarse range either side of the centre code | at least 20 | 20.691 | ppm | ss_cold | 20.691 | 23.822 | met on the schematic |
| Largest coarse step over the fine range at that code | at most 0.5 | 0.0659 |  | ff_hot | 0.0525 | 0.0659 | met on the schematic |
| Series negative resistance at both code extremes, load up to 13.9 pF with C0 | at least 180 | 164.44 | ohm | ff_hot | 164.44 | 186.38 | missed on the schematic |
| Loop gain at parallel resonance over loop gain at the high-pass mode, smallest over the centre codes and both code extremes | at least 4 | 2.9609 |  | ss_cold | 2.9609 | 3.522 | missed on the schematic |
| Frequency pulling when the squarer powers down | at most 0.05 | 0.019 | ppm | tt | 0.00525 | 0.019 | met on the schematic |
| Frequency pulling when the squarer powers down, stretch | at most 0.01 | 0.019 | ppm | tt | 0.00525 | 0.019 | missed on the schematic (stretch) |
| Squarer duty cycle under mismatch | at least 47, at most 53 | 51.543 | % | ss_cold sample 1 | 48.764 | 51.543 | met on the schematic |
| Supply current, whole circuit running | at most 1000 | 643.86 | uA | tt | 643.86 | 643.86 | met on the schematic |
| Squared clock cycles of sustained oscillation in a 200-cycle window | at least 200 | 200 |  | tt | 200 | 200 | met on the schematic |
| Frequency offset from 26 MHz at the centre codes | at most 5 | 4.4287 | ppm | tt | 4.4287 | 4.4287 | met on the schematic |
| Bias current after a supply ramp from zero, over its operating point | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model frequency offset against the transistors over the code map | at most 0.3 |  | ppm |  |  |  | not measured |
| Phase noise at 10 kHz offset, estimated by the model from .noise | at most -140 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Self-checking decoder bench failures | at most 0 |  |  |  |  |  | not measured |
| Unknown decoder outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the decoder flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Wrong READY states in the detector bench, 2 us after a rise and 20 us after a fall is due | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Offset of coarse codes 0 and 63 at fine 512 from 26 MHz, the smaller, so that any crystal within its tolerance can be trimmed | at least 10 | 8.0297 | ppm | ss_cold | 8.0297 | 16.544 | missed on the schematic |
| Phase margin of the amplitude regulation loop, from the envelope model | at least 45 | 90.57 | deg | tt | 90.57 | 112.14 | met on the schematic |
| Incremental negative resistance at 26 MHz while the high-pass mode runs, without the motional arm, the smaller of the centre codes and codes 0,0 | at least 90 | 259.19 | ohm | ss_cold | 259.19 | 485.33 | met on the schematic |
| Negative resistance that the seeded crystal's motional arm sees at start-up, from the power that the pins deliver to it over whole beats with any running high-pass mode, at the two codes whose mode lies nearest 26/3 MHz, or at 56,0 and 55,1023 where the mode runs at fewer than two codes read | at least 90 | 141.83 | ohm | ss_cold | 141.83 | 273.98 | met on the schematic |
| Smallest phase margin of the detector's inverter amplifier, the squarer's first stages and the core's common-mode loop | at least 45 | 76.76 | deg | tt | 76.76 | 83.37 | met on the schematic |
| Loop gain at parallel resonance over loop gain at the high-pass mode, the smaller of the centre codes and codes 0,0 | at least 4 | 3.7495 |  | ss_cold | 3.7495 | 4.2054 | missed on the schematic |
| Changed fine line of the whole circuit holds its old level from the word change until the clock edge due after UPDATE, and takes its new one within a quarter cycle of that edge | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Register clock pulses of the whole circuit, runts above a quarter of the supply included, that no clock edge due for UPDATE called for | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gated clock edges of the whole circuit after which the 16 registers do not hold the word, or no gated edge at all | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

From coarse code 56 the full tail serves at start-up, and the high-pass mode runs at 4.39, 3.43 and 6.79 MHz at codes 56,0 at tt, ss_cold and ff_hot, away from 26/3 MHz. The loopgain bench reads the seeded crystal at start-up where the running mode lies nearest 26/3 MHz, or at 56,0 and 55,1023 where the mode runs at fewer than two of the codes it times, as it did at every corner of that run. There the crystal read 201.64, 141.83 and 273.98 ohm at 55,1023 and 263.76, 276.21 and 585.23 ohm at 56,0 (tt, ss_cold, ff_hot), and signoff sim of the five crossings of supply, temperature and passives (schematic) read at least 156.46 ohm at 55,1023 and 130.98 ohm at 56,0 (ff, 1.9 V, 85 C, res and cap high), so the crystal gains energy at both codes read at every one of those corners and crossings. The codes between were not read one by one (design notes, high-pass mode at start-up).

The second table judges the tuning rows with the drawn fine array's extraction (Magic, capacitance only) in place of its schematic, every other block on its schematic. It is copied from spec/table.md of `signoff run signoff/komet_xtal_drawn.toml` in the same CI run, which ended SIGNOFF OPEN with trim_reach on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine step, smallest at any coarse code, drawn fine array | at least 0.005 | 0.01084 | ppm | ff_hot | 0.01084 | 0.01126 | met, fine array extracted |
| Fine step, largest at any coarse code, drawn fine array | at most 0.06 | 0.04421 | ppm | ss_cold | 0.03332 | 0.04421 | met, fine array extracted |
| Fine range either side of mid code, at the centre coarse code, drawn fine array | at least 10 | 10.412 | ppm | tt | 10.412 | 11.293 | met, fine array extracted |
| Coarse range either side of the centre code, drawn fine array | at least 20 | 20.658 | ppm | ss_cold | 20.658 | 23.784 | met, fine array extracted |
| Largest coarse step over the fine range at that code, drawn fine array | at most 0.5 | 0.0653 |  | ff_hot | 0.0521 | 0.0653 | met, fine array extracted |
| Frequency offset from 26 MHz at the centre codes, drawn fine array | at most 5 | 4.5063 | ppm | tt | 4.5063 | 4.5063 | met, fine array extracted |
| Offset of coarse codes 0 and 63 at fine 512 from 26 MHz, the smaller, drawn fine array | at least 10 | 7.9193 | ppm | ss_cold | 7.9193 | 16.422 | missed, fine array extracted |

The fine array is drawn by `layout/fine_array.py` and signed off on its own in `signoff/fine_array.toml`: Magic's and KLayout's DRC find nothing, LVS matches 2048 devices and 193 ports, and on its extraction the fine step from code n to n + 1 lies between 3.33 fF (ff_hot) and 9.13 fF (ss_cold) in that CI run (SIGNOFF PASS). The chip's benches simulate `circuits/fine_array_estimated.spice`, the same devices with the plate wiring that the extraction finds as estimated loads, and the fine step rows under mismatch are not run on the extraction; both stand in `signoff/pending` with their reasons.

![Fine array layout](doc/fine_array_layout.png)

## Tools

The project needs ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with NumPy, gdstk and pytest, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at the typical, slow-cold and fast-hot corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Commands

Each command installs the Python packages it needs on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | the project's own tests, ending with a line `N passed, N failed` |
| `make build` | synthesises the logic and draws the fine array into `build/gds/fine_array.gds` (`python3 -m komet.arrays --write` regenerates the array netlists from the sizing code) |
| `$PYTHON_EXE doc/plot_layout.py` | redraws `doc/fine_array_layout.png` from that GDS |
| `make whole` | the whole-circuit bench at tt, with the decoder co-simulated in Icarus (about 30 minutes on one thread) |
| `make clock-gate-trace CLOCK_RECORD=...` | the kit clock gate and the UPDATE launch flop traced alone at ff_hot on swept clock edges and on the clock_gate.txt that a whole-bench run writes (records/clock_gate.toml, outside CI) |
| `make crossings` | each block's own bench once at the crossings of the sign-off corners (crossings/komet_xtal_crossings.toml, outside CI) |
| `make startup-record` | a start-up from 5 % of the final amplitude at the reset codes at tt, with the motional arm scaled by 100 (records/startup.toml, outside CI, about 25 minutes) |
| `make regulator-loop` | the amplitude regulator's closed loop at ff_hot with the real arrays at the reset codes, outside CI (about 5 minutes) |
| `make ci` | `signoff run` on every configuration in `signoff/`, then `make test` (what `.ci/run` calls) |
| `make tables` | regenerates the gm/ID and inverter delay tables in `doc/tables/` |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the fine array's view with its estimated plate wiring, and the two top-level netlists |
| benches/ | ngspice decks, command benches and the crystal model |
| logic/ | the tuning logic in SystemVerilog, its synthesis script, and the split into kit-transistor registers and a co-simulated decoder |
| layout/ | the gdstk script that draws the fine array |
| komet/ | Python package: crystal equations, array sizing, decoding and the benches' measurements |
| signoff/ | the chip's configuration, the tuning rows on the drawn fine array, the fine array's own configuration, the locked limits and the pending list |
| crossings/ | configuration of the corner crossings that CI does not run |
| records/ | configurations of the start-up record and the clock gate trace, which CI does not run |
| tests/ | tests of the project's own measurement code, with cases and planted faults |
| doc/ | design review, design notes, sizing tables and the fine array's layout plot |
