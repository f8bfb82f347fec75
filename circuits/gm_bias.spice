* Constant-gm bias

.subckt gm_bias vdd vss pd ibias

* Invert the power-down
xinvn pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Set the current with a 1:4 pair
* 0.38 uA per square, the core pair's density at full tail, so the pair's gm tracks 1/R_s
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=14.9 ps=29.8
xn2 vp vn source vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=14.9 ps=29.8
xn3 vp vn source vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=14.9 ps=29.8
xn4 vp vn source vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=14.9 ps=29.8
xn5 vp vn source vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=14.9 ps=29.8

* Degenerate the wide side
* 9.6 kohm sets 4.9 uA a branch and 9.7 uA out at tt
xrs source vss vss sky130_fd_pr__res_high_po w=1 l=30

* Mirror to the output
* 1 uA/um at L = 2, 1:1 to the branch and 2:1 to the output
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3 ibias vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.58 ps=21.16

* Start the loop
* The weak inverter holds kick high while vn is low, so xkick sinks current from vp until the loop runs, then turns off.
* Pull vp to vss, never into vn, because at ss_cold the PMOS threshold (1.15 V) and vn together need the whole 1.7 V supply
xsense kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensen kick vn vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=14.9 ps=29.8
xkick vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp on power-down
xclampn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclampk kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclampp vp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends gm_bias
