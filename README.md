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

The table is copied from the sign-off run named below. Every figure comes from the schematic (transistor-level netlists with estimated wire loads) unless it says otherwise. A row without a figure has no bench yet and stands in `signoff/pending`.

| Row | Limit | Worst value | Corner | Source |
|---|---|---|---|---|
| duty_cycle | 47 to 53 % | 49.26 % | ss_cold, 90 mismatch samples | schematic |

Run: `signoff run signoff/komet_xtal.toml` on the first commit with a CI script, verdict SIGNOFF OPEN.

## Tools

The project needs ngspice 45, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at the typical, slow-cold and fast-hot corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Commands

Each command installs the Python packages it needs on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | the project's own tests, ending with a line `N passed, N failed` |
| `make whole` | the whole-circuit bench at tt |
| `make ci` | `signoff run` on every configuration in `signoff/`, then `make test` (what `.ci/run` calls) |
| `make tables` | regenerates the gm/ID and inverter delay tables in `doc/tables/` |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the two top-level netlists |
| benches/ | ngspice decks, command benches and the crystal model |
| logic/ | the tuning logic in SystemVerilog and its synthesis script |
| komet/ | Python package: crystal equations and the benches' measurements |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, with cases and planted faults |
| doc/ | design review, design notes, sizing tables |
