* Amplitude detector

.subckt amp_detector vdd vss xp xn pd ready vpeak

* Switch the analog supply
* The header carries 11 to 32 uA over the corners and drops 36 mV at tt and 49 mV at ff_hot,
* which every threshold figure includes.
xmhead vdda pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias chain with threshold taps
* The diode runs at ten times a follower's current on ten times its width (gm/ID 23, 0.2 uA/um at tt),
* so the follower sources sit at the chain's bottom node at zero swing.
* The taps sit 11 and 20 mV above the filter bias and set the lower and upper thresholds.
xra vdda taph vss sky130_fd_pr__res_high_po w=0.35 l=118
xrh taph tapl vss sky130_fd_pr__res_high_po w=0.69 l=3.2
xrl tapl vbias vss sky130_fd_pr__res_high_po w=0.69 l=4.9
xmdiode vbias vbias vzero vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb vzero vss vss sky130_fd_pr__res_high_po w=0.35 l=145
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* High-pass filter and amplifier, one chain a pin
* Two RC sections, a capacitive-feedback inverter and one more RC section give a fourth-order
* high-pass. Driven differentially, the chain passes 0.45 to 0.56 at 26 MHz over the corners and
* the 3.5 MHz mode 32 to 124 times less. A common-mode signal leaks through the bias node and is
* rejected less, which is safe because the high-pass mode is differential.
xc1p xp fp1 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xr1p fp1 vbias vss sky130_fd_pr__res_high_po w=0.35 l=165
xc2p fp1 fp2 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xr2p fp2 vbias vss sky130_fd_pr__res_high_po w=0.35 l=262
xc1n xn fn1 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xr1n fn1 vbias vss sky130_fd_pr__res_high_po w=0.35 l=165
xc2n fn1 fn2 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xr2n fn2 vbias vss sky130_fd_pr__res_high_po w=0.35 l=262

* Amplify the filtered swing
* 40 fF over 13 fF sets a midband gain near 3, and 600 kohm biases each inverter at its own trip point.
* The larger swing at the followers makes their rectification less dependent on n kT/q, which
* narrows the threshold spread between ss_cold and ff_hot.
* LVT devices keep the inverters out of starvation at 1.7 V and -40 C, and L=1 holds them
* at 3 to 11 uA each over the corners.
xcap fp2 gp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xcfp gp ap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xrfp gp ap vss sky130_fd_pr__res_high_po w=0.35 l=600
xmanp ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmapp ap gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcan fn2 gn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xcfn gn an sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xrfn gn an vss sky130_fd_pr__res_high_po w=0.35 l=600
xmann an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmapn an gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Return the swing to the filter bias
xc3p ap fp3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr3p fp3 vbias vss sky130_fd_pr__res_high_po w=0.35 l=330
xc3n an fn3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr3n fn3 vbias vss sky130_fd_pr__res_high_po w=0.35 l=330

* Peak detector
* Two followers share one hold node, so it follows the higher of the two filtered pins.
* Each runs at 0.4 uA in weak inversion (gm/ID 23), where its exponential law rectifies best,
* and its 6 fF of gate stays small against the last filter capacitor.
* 0.8 uA into 1 pF droops 30 mV a cycle and lets the node fall to zero swing in under 1 us.
xmfp vdda fp3 peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn vdda fn3 peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchold peak vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrpeak peak vss vss sky130_fd_pr__res_high_po w=0.35 l=725

* Smooth the peak into vpeak
* 250 kohm and 0.5 pF take the 26 MHz ripple down about 20 times.
xrsmooth peak vpeak vss sky130_fd_pr__res_high_po w=0.35 l=245
xcsmooth vpeak vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* Replica of the peak detector at the selected threshold
xmrp vdda vref replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn vdda vref replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrreplica replica vss vss sky130_fd_pr__res_high_po w=0.35 l=725

* Select the threshold tap from READY
xtghn taph ready_n vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtghp taph ready_int vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgln tapl ready_int vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtglp tapl ready_n vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Comparator, PMOS pair with a resistor tail
* The pair runs at 0.3 to 1.1 uA a side over the corners (gm/ID 15 at tt), and L=1 keeps the
* gain high enough to decide a few mV within 0.2 us.
xrtail vdda tail vss sky130_fd_pr__res_high_po w=0.35 l=100
xmcp1 cdiode vpeak tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp2 cout replica tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 cdiode cdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn2 cout cdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Check the supply
* The sense device trips at about 0.4 uA against its 2 Mohm load, so the diode's source-gate
* voltage plus the sense gate voltage set the trip near 1.55 V rising at ss_cold and 1.1 V at ff_hot.
* Both follow the thresholds of the comparator and the filter, which work from 1.4 V at ss_cold.
* The second sense device joins while the supply is good and sets the hysteresis.
xmsref sref sref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, near its threshold at the trip
xrsref sref vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm sets the diode current
xrsload vdd sdet vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm, holds the sense node at the supply below any threshold
xmsense sdet sref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, trips in weak inversion
xmshyst sdet sref shyst vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ four times the sense width when good
xmshsw shyst sgood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xmsi1n sgood sdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the crossing current
xmsi1p sgood sdet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the crossing current
xmsi2n sbad sgood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmsi2p sbad sgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xcsdet vdd sdet sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, lets the sense node follow a 100 ns ramp

* Delay the power-down and supply-good release
* The comparator output floats up for about 40 ns while the bias wakes, so the clamp and the
* gate hold READY low for about 0.3 us more through 600 kohm and 0.5 pF.
xmd1n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR input
xmd1s pd_n sbad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR input
xmd1p pd_n pd pd_nor vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the series pair
xmd1q pd_nor sbad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the series pair
xrdelay pd_n pd_rc vss sky130_fd_pr__res_high_po w=0.35 l=600
xcdelay pd_rc vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmd2n pd_late pd_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2p pd_late pd_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the comparator output low in power-down
xmclamp cout pd_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Square the comparator output
* L=0.5 limits the crossing current while the comparator output slews.
xmi1n cout_n cout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p cout_n cout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Edge stage on the pins
* The pins drive only the gates of a minimum lvt pair, about 1 fF a pin. The pair sits on the
* pins' own common mode (0.8 to 1.2 V), so lvt devices keep the tail above 0.3 V at ss_cold.
* It runs from vdd, not vdda, so its edges put no ripple on the thresholds, and pd_n turns it off.
xmep eda xp etail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest gate on the pin
xmen edb xn etail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest gate on the pin
xmea eda eda vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror, L=0.5 for output resistance
xmeb edb eda vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror, L=0.5 for output resistance
xretail etail eon vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, 2 to 3 uA at the pins' common mode
xmeon eon pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum enable switch
xmeq1n edge_n edb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 limits the current while edb rests at the tail level
xmeq1p edge_n edb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong side raises the trip above the tail level
xmeq2n edge edge_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmeq2p edge edge_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* Time each half period
* One RC timer runs while edge is high and the other while it is low, and each resets at the
* next edge. The RC runs about 20 % short at ff_hot, so it is centred there on 30 ns, between
* the crystal's 19.2 ns and the 43.5 ns half period of the fastest high-pass mode (11.5 MHz).
xmtap tra edge_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xrta tra ta vss sky130_fd_pr__res_high_po w=0.35 l=310 $ with 200 fF sets 30 ns at ff_hot
xmtan ta edge_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum reset
xcta ta vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xmtbp trb edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xrtb trb tb vss sky130_fd_pr__res_high_po w=0.35 l=310 $ with 200 fF sets 30 ns at ff_hot
xmtbn tb edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum reset
xctb tb vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF

* Flag an expired half period
xmtsan ta_n ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the current on the slow ramp
xmtsap ta_n ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the current on the slow ramp
xmtsbn tb_n tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the current on the slow ramp
xmtsbp tb_n tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the current on the slow ramp
xmxan expired ta_n xnand vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the series pair
xmxbn xnand tb_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the series pair
xmxap expired ta_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NAND input
xmxbp expired tb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NAND input

* Open a window at the start of each expiry
* Three slow inverters, two of them loaded, give a window of several ns. Only the start of an
* expiry starts the hold, so pins at rest, which leave the timers expired, do not delay READY
* once the swing arrives.
xmw1n expw1 expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for delay
xmw1p expw1 expired vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for delay
xcw1 expw1 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF of delay
xmw2n expw2 expw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for delay
xmw2p expw2 expw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for delay
xcw2 expw2 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF of delay
xmw3n expw3 expw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for delay
xmw3p expw3 expw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for delay

* Hold READY low after an expiry
* The window empties 3 pF, which then recharges through 1.5 Mohm and holds READY low for at
* least 2 us at ff_hot. The node starts empty, so READY is also held after a supply ramp.
xmhd1 wait expired hd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ empties 3 pF within the window
xmhd2 hd expw3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ empties 3 pF within the window
xrwait vdd wait vss sky130_fd_pr__res_high_po w=0.35 l=1500 $ 1.5 Mohm
xcwait wait vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF
xmhsn held wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the current on the slow ramp
xmhsp held wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 limits the current on the slow ramp

* Gate with PD and the period hold
xmnor1 ready_int cout_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnor2 ready_int pd_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnor5 ready_int held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnor3 ready_int cout_n norp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ tripled for the series stack
xmnor4 norp pd_late norq vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ tripled for the series stack
xmnor6 norq held vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ tripled for the series stack

* Output buffer
* The last stage drives 0.2 pF of pin with 10 to 90 % edges of 0.4 to 0.8 ns (tt, ss_cold).
xmb1n ready_n ready_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1p ready_n ready_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2n ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2p ready ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58

* Clamp READY while the supply is low
* Below about 0.8 V the PMOS devices of the gates are too weak to pull ready_n up, and the last
* stage then lets READY follow the supply. The sense node sits at the supply through its resistor,
* so an NMOS on it holds READY low until the supply check trips.
xmrclamp ready sdet vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outpulls the last PMOS below its threshold

.ends amp_detector
