# KOMET-XTAL

KOMET-XTAL is a 26 MHz differential digitally controlled crystal oscillator on SKY130 for a PMIC. It keeps the system reference running in idle and shares it with the radio. A cross-coupled NMOS core drives the crystal across XP and XN at its parallel resonance, switched MIM arrays on each pin set the load, a self-biased inverter squarer makes CLK_OUT and a Schmitt amplitude detector holds READY high while the swing is large enough. A 6-bit coarse word trims the crystal tolerance at the factory and a 10-bit fine word carries the AFC corrections, with steps well under 0.1 ppm.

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

The table is copied from spec/table.md of `signoff run signoff/komet_xtal.toml`, run by `.ci/run` on a clean clone of the commit that co-simulates the decoder and adds the detector's period qualifier (verdict SIGNOFF FAIL, only because the pending row of crystal_under_high_pass had nothing failing under it; that row is removed in the next commit, and no later sign-off run covers it; 81 minutes on 8 cores, and the tests did not run in it because make stops at the failed sign-off). Every figure comes from the schematic (transistor netlists with junction areas and estimated wire loads) at tt, ss_cold and ff_hot; none comes from an extracted layout or from the model. Each row that is missed or not measured stands in `signoff/pending` with its reason. Every figure assumes 1.0 pF from each of XP and XN to ground for the pad, ESD and board trace, besides the IP's own wiring. More pin capacitance lowers the centre frequency and narrows both tuning ranges. In that run the whole circuit counted 200 of 200 cycles at every corner, with READY high, the changed fine line held its old level until the clock edge due after UPDATE and took its new one within a quarter cycle, no register clock pulse came without UPDATE, and the 16 registers held the word after every gated edge. The detector bench drives the clipped high-pass mode at its recorded frequencies, ramps the supply from zero and releases PD with the pins at rest, with no error at any corner.

The whole bench's time and memory in that run, each corner on one thread beside the others, with the decoder co-simulated in Icarus:

| Corner | Bench | Transient | Peak memory |
|---|---|---|---|
| tt | 43.3 min | 35.5 min | 2.16 GB |
| ss_cold | 41.1 min | 33.7 min | 2.16 GB |
| ff_hot | 43.9 min | 36.3 min | 2.16 GB |

Every corner is above the 35-minute budget, and the miss is listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine step, smallest at any coarse code | at least 0.005 | 0.0105 | ppm | ff_hot | 0.0105 | 0.01098 | met on the schematic |
| Fine step, largest at any coarse code | at most 0.06 | 0.03654 | ppm | ss_cold | 0.03216 | 0.03654 | met on the schematic |
| Fine step, smallest, under mismatch | at least 0.005 | 0.00937 | ppm | ff_hot sample 10 | 0.00937 | 0.0111 | met on the schematic |
| Fine step, largest, under mismatch | at most 0.06 | 0.04326 | ppm | ss_cold sample 2 | 0.03192 | 0.04326 | met on the schematic |
| Fine range either side of mid code, at the centre coarse code | at least 10 | 10.028 | ppm | tt | 10.028 | 10.751 | met on the schematic |
| Coarse range either side of the centre code | at least 20 | 20.531 | ppm | ss_cold | 20.531 | 23.988 | met on the schematic |
| Largest coarse step over the fine range at that code | at most 0.5 | 0.0676 |  | ff_hot | 0.0546 | 0.0676 | met on the schematic |
| Series negative resistance at both code extremes, load up to 13.9 pF with C0 | at least 180 | 164.51 | ohm | ff_hot | 164.51 | 186.46 | missed on the schematic |
| Loop gain at parallel resonance over loop gain at the high-pass mode, smallest over the centre codes and both code extremes | at least 4 | 2.9657 |  | ss_cold | 2.9657 | 3.5287 | missed on the schematic |
| Frequency pulling when the squarer powers down | at most 0.05 | 0.01882 | ppm | tt | 0.00518 | 0.01882 | met on the schematic |
| Frequency pulling when the squarer powers down, stretch | at most 0.01 | 0.01882 | ppm | tt | 0.00518 | 0.01882 | missed on the schematic (stretch) |
| Squarer duty cycle under mismatch | at least 47, at most 53 | 51.611 | % | ss_cold sample 1 | 48.764 | 51.611 | met on the schematic |
| Supply current, whole circuit running | at most 1000 | 643.87 | uA | tt | 643.87 | 643.87 | met on the schematic |
| Squared clock cycles of sustained oscillation in a 200-cycle window | at least 200 | 200 |  | tt | 200 | 200 | met on the schematic |
| Frequency offset from 26 MHz at the centre codes | at most 5 | 4.4689 | ppm | tt | 4.4689 | 4.4689 | met on the schematic |
| Bias current after a supply ramp from zero, over its operating point | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model frequency offset against the transistors over the code map | at most 0.3 |  | ppm |  |  |  | not measured |
| Phase noise at 10 kHz offset, estimated by the model from .noise | at most -140 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Self-checking decoder bench failures | at most 0 |  |  |  |  |  | not measured |
| Unknown decoder outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the decoder flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Wrong READY states in the detector bench, 2 us after a rise and 20 us after a fall is due | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Offset of coarse codes 0 and 63 at fine 512 from 26 MHz, the smaller, so that any crystal within its tolerance can be trimmed | at least 10 | 7.5005 | ppm | ss_cold | 7.5005 | 16.486 | missed on the schematic |
| Phase margin of the amplitude regulation loop, from the envelope model | at least 45 | 90.75 | deg | tt | 90.75 | 111.85 | met on the schematic |
| Incremental negative resistance at 26 MHz while the high-pass mode runs, without the motional arm, the smaller of the centre codes and codes 0,0 | at least 90 | 103.07 | ohm | ff_hot | 103.07 | 219.22 | met on the schematic |
| Smallest phase margin of the detector's inverter amplifier, the squarer's first stages and the core's common-mode loop | at least 45 | 76.76 | deg | tt | 76.76 | 83.37 | met on the schematic |
| Loop gain at parallel resonance over loop gain at the high-pass mode, the smaller of the centre codes and codes 0,0 | at least 4 | 3.5574 |  | ss_cold | 3.5574 | 3.7808 | missed on the schematic |
| Changed fine line of the whole circuit holds its old level from the word change until the clock edge due after UPDATE, and takes its new one within a quarter cycle of that edge | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Register clock pulses of the whole circuit, runts above a quarter of the supply included, that no clock edge due for UPDATE called for | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gated clock edges of the whole circuit after which the 16 registers do not hold the word, or no gated edge at all | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The fine array is drawn by `layout/fine_array.py` and signed off on its own in `signoff/fine_array.toml`: Magic's and KLayout's DRC find nothing, LVS matches 2048 devices and 193 ports, and on its extraction (capacitance only) the fine step from code n to n + 1 lies between 2.80 fF (ff_hot) and 8.08 fF (ss_cold), from a `signoff run` of that configuration on the committed drawing (SIGNOFF PASS), not from a CI run. The chip's benches above still simulate the schematic fine array, which stands in `signoff/pending` with its reason.

![Fine array layout](doc/fine_array_layout.png)

## Tools

The project needs ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with NumPy, gdstk and pytest, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at the typical, slow-cold and fast-hot corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Commands

Each command installs the Python packages it needs on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | the project's own tests, ending with a line `N passed, N failed` |
| `make build` | synthesises the logic and draws the fine array into `build/gds/fine_array.gds` |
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
| circuits/ | one block a file, and the two top-level netlists |
| benches/ | ngspice decks, command benches and the crystal model |
| logic/ | the tuning logic in SystemVerilog, its synthesis script, and the split into kit-transistor registers and a co-simulated decoder |
| layout/ | the gdstk script that draws the fine array |
| komet/ | Python package: crystal equations, array sizing, decoding and the benches' measurements |
| signoff/ | the chip's configuration, the fine array's own, the locked limits and the pending list |
| crossings/ | configuration of the corner crossings that CI does not run |
| records/ | configurations of the start-up record and the clock gate trace, which CI does not run |
| tests/ | tests of the project's own measurement code, with cases and planted faults |
| doc/ | design review, design notes, sizing tables and the fine array's layout plot |
