# loop_gain_ratio, attempt 2: a load resistance four times longer

Change: R_L four times longer, with the PMOS load at L = 4 um to cut its output conductance, coupling MIM 6 pF, 70:1 tail.

Result: the mode ratio at codes 63,1023 read 2.77 at tt (2.88 at the centre codes, 2.72 at codes 0,0), from the open-loop part of the loop-gain bench on the schematic (design notes, section "Loop-gain bench", table of attempts).

Why it can't reach 4: the load resistance and the PMOS remove only about 8 uS of the pins' conductance at 26 MHz, while the coupling network into R_hp and the gate took 194 uS and the pair's output conductance 29 uS (the design notes' .ac breakdown at the centre codes at tt).
