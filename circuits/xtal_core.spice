* Crystal oscillator core

* One side of the cross-coupled pair. The gate is brought out twice, so the
* loop-gain testbench can break the loop at the gate and load the coupling
* network with a replica gate. The core ties gate_drive to gate_sense.
.subckt xtal_core_half vdd vss pin cin gate_drive gate_sense source vb pg hp_sel0 hp_sel1

* Drive the pin
* gm/ID 20 at 0.76 uA/um sets W for 335 uA a side, and the full tail gives 450 uA a side at start-up
xpair pin gate_drive source vss sky130_fd_pr__nfet_01v8 w=440 l=0.5 nf=44 ad=63.8 as=63.8 pd=453 ps=453

* Load the drain
* lvt at 1.05 uA/um keeps the drain at 0.8 V or more at ss_cold, L = 2 and 78 kohm of R_L keep the load's own loss to 28 uS a side
xload pin pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=46.4 pd=330 ps=330
xrload pin pg vss sky130_fd_pr__res_high_po w=1 l=250

* Steady the common-mode loop
* pg carries 5 to 7 pF of load gate behind R_L, so the loop through it held only 25 deg. About 1 pF from
* each pin to pg passes the pins' common mode to the gate at once and gives 86 deg at tt. pg stays still in
* the oscillation mode, so the MIM loads each pin by its whole value and the fixed MIM gives it up
xstabilise pin pg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Couple the opposite pin
* 2 pF against 1.3 pF of gate load keeps 0.6 of the pin swing. Keep it small, because its loss through R_hp
* at 26 MHz grows with the square of the MIM (150 uS more differential at 6 pF) and sets the loop-gain ratio
xcouple gate_sense cin sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Bias the gate through R_hp
* The default trim is hp_sel0 = hp_sel1 = 0, both switches open, so x (0.99 at tt) rests on one poly resistor and the MIMs.
* 1.84 kohm over 3.3 pF holds tau_hp at 6.1 ns
xrhp0 gate_sense vb vss sky130_fd_pr__res_high_po w=2 l=10.2
xrhp1 gate_sense leg1 vss sky130_fd_pr__res_high_po w=2 l=16
xrhp2 gate_sense leg2 vss sky130_fd_pr__res_high_po w=2 l=32
xsw1 leg1 hp_sel0 vb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xsw2 leg2 hp_sel1 vb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
.ends xtal_core_half

.subckt xtal_core vdd vss xp xn ibias vpeak pd hp_sel0 hp_sel1 ready lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7

* Mirror ibias
* 1 uA/um at L = 1 in every NMOS mirror device
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12 ps=24
xcopy pmirror ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12 ps=24
xotatail otasource ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Copy to the PMOS side
xpmirror pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12 ps=24
xptail tailgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12 ps=24
xpgate vb pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Set the tail
* 90:1 from the 10 uA tail diode gives 900 uA of full tail current, which restores the pair's G lost to the smaller coupling
xtaildiode tailgate tailgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12 ps=24

* Cap the tail at start-up
* Until READY rises the tail is a ceiling that steps every 8 coarse codes, so that below code 56 the high-pass
* mode's loop gain is at most 0.8 at each level's lightest load and the mode never starts; READY releases the
* full 90:1. The full tail's mode gain falls from 1.87 at codes 0,0 to 1.27 at 48,0 and goes as fingers^0.85
* (loopgain sweep, tt, the highest corner), so a level of n fingers holds 90 (0.8 / gain)^1.18. From code 56
* the running mode lies below 7.7 MHz at every corner, far enough from 26/3 MHz, so the full tail serves there.
* Each level is a group of the tail's 10 um fingers whose gate a switch ties to tailgate when its decoded
* coarse line (lvl1 to lvl7 are csel7, 15, 23, 31, 39, 47 and 55) or READY is high, and to vss otherwise.
* The drains stay on source, so the switches add no node to the signal path, and their on-resistance only
* filters the gate: 1 um pass devices of a few kohm against about 3.2 pF of the largest group's gate keep it near 10 ns,
* far below the regulator's 19 kHz pole
* One inverter gives READY's complement to every level
xreadyn readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadynn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Codes 0 to 7: 33 fingers, gain 0.80 at codes 0,0
xtail0 source tailgate vss vss sky130_fd_pr__nfet_01v8 w=330 l=1 nf=33 ad=47.85 as=47.85 pd=339.9 ps=339.9
* From code 8: 2 more fingers
xtail1 source gtail1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Level 1 is on when csel7 or READY is high: pass from tailgate, else pull the gate to vss
xpass1a gtail1 lvl1 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1b gtail1 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl1 low and READY low: both pull-downs in series ground the gate
xlvlb1p lvlb1 lvl1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb1n lvlb1 lvl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1a gtail1 lvlb1 mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1b mid1 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* From code 16: 3 more fingers
xtail2 source gtail2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=4.35 as=4.35 pd=30.9 ps=30.9
* Level 2 is on when csel15 or READY is high: pass from tailgate, else pull the gate to vss
xpass2a gtail2 lvl2 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2b gtail2 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl2 low and READY low: both pull-downs in series ground the gate
xlvlb2p lvlb2 lvl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb2n lvlb2 lvl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2a gtail2 lvlb2 mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2b mid2 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* From code 24: 2 more fingers
xtail3 source gtail3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Level 3 is on when csel23 or READY is high: pass from tailgate, else pull the gate to vss
xpass3a gtail3 lvl3 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass3b gtail3 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl3 low and READY low: both pull-downs in series ground the gate
xlvlb3p lvlb3 lvl3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb3n lvlb3 lvl3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3a gtail3 lvlb3 mid3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3b mid3 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* From code 32: 4 more fingers
xtail4 source gtail4 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
* Level 4 is on when csel31 or READY is high: pass from tailgate, else pull the gate to vss
xpass4a gtail4 lvl4 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass4b gtail4 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl4 low and READY low: both pull-downs in series ground the gate
xlvlb4p lvlb4 lvl4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb4n lvlb4 lvl4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4a gtail4 lvlb4 mid4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4b mid4 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* From code 40: 4 more fingers
xtail5 source gtail5 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
* Level 5 is on when csel39 or READY is high: pass from tailgate, else pull the gate to vss
xpass5a gtail5 lvl5 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass5b gtail5 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl5 low and READY low: both pull-downs in series ground the gate
xlvlb5p lvlb5 lvl5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb5n lvlb5 lvl5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5a gtail5 lvlb5 mid5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5b mid5 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* From code 48: 4 more fingers
xtail6 source gtail6 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
* Level 6 is on when csel47 or READY is high: pass from tailgate, else pull the gate to vss
xpass6a gtail6 lvl6 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass6b gtail6 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl6 low and READY low: both pull-downs in series ground the gate
xlvlb6p lvlb6 lvl6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb6n lvlb6 lvl6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff6a gtail6 lvlb6 mid6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff6b mid6 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* From code 56: the other 38 fingers, the full tail
xtail7 source gtail7 vss vss sky130_fd_pr__nfet_01v8 w=380 l=1 nf=38 ad=55.1 as=55.1 pd=391.4 ps=391.4
* Level 7 is on when csel55 or READY is high: pass from tailgate, else pull the gate to vss
xpass7a gtail7 lvl7 tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass7b gtail7 ready tailgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvl7 low and READY low: both pull-downs in series ground the gate
xlvlb7p lvlb7 lvl7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvlb7n lvlb7 lvl7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff7a gtail7 lvlb7 mid7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff7b mid7 readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias the gates
* The replica runs at the pair's density over 60 kohm, so the tail keeps 0.3 V
xreplica vb vb replica vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.89 as=1.89 pd=13.58 ps=13.58
xrreplica replica vss vss sky130_fd_pr__res_high_po w=1 l=187
xdecouple vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Derive the amplitude reference
* The chain copies the detector's own bias chain, so vref follows the detector's zero-swing level over supply
* and process. Trim the set point with xrefb alone: 152 squares put the tail's half-way point at vpeak 0.650 V
* at tt, 0.606 V at ss_cold and 0.716 V at ff_hot, which the detector reaches at 0.30 to 0.36 V peak a pin.
xrefa vdd refbias vss sky130_fd_pr__res_high_po w=0.35 l=118
xreft refbias reftap vss sky130_fd_pr__res_high_po w=0.69 l=8.1
xrefdiode reftap reftap vref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrefb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=152

* Compare vpeak with vref
* 5 uA tail and lvt devices, so the inputs work from 0.6 V and the load keeps its headroom at ss_cold
xinsense otaload vpeak otasource vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref reg vref otasource vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadd otaload otaload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadm reg otaload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Filter the control
* 400 kohm and 25 pF set the regulator's dominant pole (19 kHz at tt, 14 to 25 kHz over the corners). The pins' swing follows the
* tail at once through the core's capacitance, so the regulator also closes a fast loop around the pins
* (about 4 around it above its pole at tt). With the 2.5 pF of the first cut that loop rang at tt and held
* a 0.87 MHz cycle at ff_hot; at 25 pF it crosses near 70 kHz, a decade below the detector's pole.
* The high resistance doubles the amplifier's gain, so the set point moves little with the steal device's
* threshold. Fourteen plates of 30 um keep within the kit's MIM side
xrreg reg vss vss sky130_fd_pr__res_high_po w=1 l=1250
xcreg0 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg1 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg2 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg3 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg4 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg5 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg6 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg7 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg8 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg9 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg10 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg11 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg12 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcreg13 reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Lower the tail
* The steal device takes the tail diode's current as reg rises, so reg at zero is full current.
* It is lvt because the amplifier's output stops near 0.7 V at ss_cold
xsteal tailgate reg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clamp on power-down
xoff ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofftail tailgate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffreg reg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Place the halves
xhalfp vdd vss xp xn gatep gatep source vb pg hp_sel0 hp_sel1 xtal_core_half
xhalfn vdd vss xn xp gaten gaten source vb pg hp_sel0 hp_sel1 xtal_core_half
.ends xtal_core
