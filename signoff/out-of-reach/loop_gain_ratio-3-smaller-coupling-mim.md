# loop_gain_ratio, attempt 3: a smaller coupling MIM, and the ceiling

Change: the coupling MIM cut from 6 pF to 2 pF, R_hp scaled to keep x, the tail raised from 70:1 to 90:1 to hold the pair's large-signal transconductance. This is the core as built.

Result: the mode ratio at codes 63,1023 read 2.97 at ss_cold, 3.30 at tt and 3.53 at ff_hot in the sign-off run (loop-gain bench, schematic), against 2.51 to 2.75 before the change. The nominal codes reached 3.56 to 3.88.

Ceiling: with no loss on the pins besides the crystal's, a first-order coupling network reaches at most C_phys/(2 R1 2 pi f0 C_T^2) at codes 63,1023, which is 3.69 at ss_cold, 4.06 at tt and 4.42 at ff_hot with the arrays' capacitance at those corners. The pair, the load and the squarer and detector alone take about 48 uS of the pins' conductance at 26 MHz, while reaching 4 at tt needs less than about 30 uS besides the crystal's. A scratch run of capacitive degeneration between split pair sources, made in the design review of the first cut, gave 2.86 at tt. So the row is out of reach at the high-load extreme at ss_cold and tt for this topology, and the nominal codes are held at 4 by the project's own row nominal_mode_ratio.
