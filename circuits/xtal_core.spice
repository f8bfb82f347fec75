* Crystal oscillator core

* One side of the cross-coupled pair. The gate is brought out twice, so the
* loop-gain testbench can break the loop at the gate and load the coupling
* network with a replica gate; the core ties gate_drive to gate_sense.
.subckt xtal_core_half vdd vss pin cin gate_drive gate_sense source vb pg hp_sel0 hp_sel1

* pair device
* gm/ID 20 at 0.8 uA/um, L = 0.5 um like the bias pair: gm 4.9 mS at 240 uA
xpair pin gate_drive source vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=43.5 pd=309 ps=309

* load
* lvt keeps the drain near 1.1 V at 240 uA, and above 0.8 V at ss_cold
xload pin pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=66 ps=66
* 20 kohm each side, 2 R_L = 40 kohm differential, 25 uS of loss
xrload pin pg vss sky130_fd_pr__res_high_po w=1 l=62.5

* coupling capacitor
* 3.9 pF keeps 85% of the pin swing on the gate against 0.7 pF of Cgg
xcouple gate_sense cin sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* high-pass resistors
* 3 kohm alone sets tau_hp near 14 ns (x near 2.3 at 26 MHz)
xrhp0 gate_sense vb vss sky130_fd_pr__res_high_po w=1 l=9.375
xrhp1 gate_sense leg1 vss sky130_fd_pr__res_high_po w=1 l=37.5
xrhp2 gate_sense leg2 vss sky130_fd_pr__res_high_po w=1 l=18.75
xsw1 leg1 hp_sel0 vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2 leg2 hp_sel1 vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xtal_core_half

.subckt xtal_core vdd vss xp xn ibias pd hp_sel0 hp_sel1

* tail mirror
* 1 uA/um on both sides, 25:1 gives 500 uA
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=5.8 pd=12 ps=24
xtail source ibias vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=100 ad=72.5 as=72.5 pd=510 ps=510
xoff ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate bias
* replica of the pair at its density on 30 kohm, so the tail keeps 0.3 V
xsink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12 ps=12
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9 ps=9
xpsource vb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9 ps=9
xreplica vb vb replica vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=14 ps=14
xrreplica replica vss vss sky130_fd_pr__res_high_po w=1 l=93.75
xdecouple vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pair halves
xhalfp vdd vss xp xn gatep gatep source vb pg hp_sel0 hp_sel1 xtal_core_half
xhalfn vdd vss xn xp gaten gaten source vb pg hp_sel0 hp_sel1 xtal_core_half
.ends xtal_core
