# loop_gain_ratio, attempt 1: a shorter high-pass resistor

Change: the coupling ratio x of the high-pass network lowered from 0.99 to 0.8 by a shorter R_hp, with the 6 pF coupling MIM and a 70:1 tail.

Result: the mode ratio at codes 63,1023 read 2.80 at tt (2.85 at the centre codes, 2.66 at codes 0,0), against 2.75 before the change, from the open-loop part of the loop-gain bench on the schematic (design notes, section "Loop-gain bench", table of attempts).

Why it can't reach 4: both modes fall together when x moves away from 1, so x is already near its best. The ratio is set by the conductances that load the pins at 26 MHz besides the crystal's own loss, and R_hp does not remove them.
