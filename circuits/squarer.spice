* Pin squarer

.subckt squarer vdd vss xp xn sq_pd clk_out

* Couple the pins
* Coupling 100 fF keeps 0.7 of the pin swing on the first gate.
xcp xp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn xn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Bias each first stage at its own threshold
* Feedback 500 kohm sets the high-pass corner near 2 MHz with the gate node.
xrfp gp op vss sky130_fd_pr__res_high_po w=0.35 l=410
xrfn gn on vss sky130_fd_pr__res_high_po w=0.35 l=410
* 9 fF across each resistor puts a zero near 35 MHz, under the loop's 50 MHz crossing, for 77 deg of margin or more.
xcfp gp op sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfn gn on sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* First stages, always on
* L=0.5 keeps the idle current near 3 uA at a gain of about 60, and the gate area holds the threshold mismatch near 5 mV.
xm1p op gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p op gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1n on gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n on gn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Invert the power-down
xm3 pd_n sq_pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 pd_n sq_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Gate the second stages
* A NOR with SQ_PD on the top PMOS leaves the first stage's load almost unchanged when off.
xm5p ap op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6p ap sq_pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm7p ap op tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm8p tp sq_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm5n an on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6n an sq_pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm7n an on tn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm8n tn sq_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Delay each phase for the edge pulses
* L=2.5 stretches each edge pulse past the whole-circuit bench's largest time step (0.64 ns), which
* skipped pulses at L=0.5 and dropped clock edges. The pulse still ends well inside a half period.
xm9p dp1 ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10p dp1 ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm11p dp2 dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12p dp2 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm13p dp3 dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14p dp3 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm9n dn1 an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10n dn1 an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm11n dn2 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12n dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm13n dn3 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14n dn3 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Form set and reset pulses on rising edges
* Only rising edges are used, so both clock edges come from the same kind of transition and the stages' threshold offsets cancel.
xm15p set_n ap sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm16p sp dp3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm17p set_n ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm18p set_n dp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm15n reset_n an sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm16n sn dn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm17n reset_n an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm18n reset_n dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Latch, set side
xm19 q set_n lq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm20 lq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm21 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm22 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Latch, reset side with power-down clear
* PD_N in the reset NAND forces QB high and Q low while SQ_PD is asserted.
xm23 qb reset_n lqb1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xm24 lqb1 q lqb2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xm25 lqb2 pd_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xm26 qb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm27 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm28 qb pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Output buffer
* The last stage drives 0.3 pF with edges near 0.2 ns, PMOS 2.3 times the NMOS for equal edges.
xm29 b1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm30 b1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm31 clk_out b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm32 clk_out b1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends squarer
