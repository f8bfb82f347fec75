* Amplitude detector READY states
.include circuits/amp_detector.spice

* Set the stimulus levels in volts peak on each pin
* The lower threshold is the one at tt. Half of it stays below the lower threshold at every corner.
.param lower_threshold=0.091
.param final_amplitude=0.22
.param hp_amplitude=0.9
.csparam vmid={vdd/2}

* Set the clipped high-pass mode
* The loopgain transients record the mode at 3.8 and 6.3 MHz at ss_cold, 5.3 and 8.2 MHz at tt and
* 8.2 and 11.2 MHz at ff_hot, 1.0 to 1.4 V differential and clipped. A sine of 1.0 V a pin clipped
* at 0.7 V gives 1.4 V differential. The frequencies up to 8.2 MHz run at every corner. 11.2 and
* 11.5 MHz run only at the fast corner (1.9 V), where the mode is that fast.
.param mode_peak=1.0
.param mode_clip=0.7
.param fast_corner={vdd > 1.85 ? 1 : 0}

* Supplies
* After the amplitude states the supply drops to zero and ramps back in 100 ns, 10 us and 100 us,
* each after 20 us at zero so that every node of the block has discharged. PD is then pulsed with
* the supply steady.
vsupply supply 0 pwl(0 {vdd} 46u {vdd} 46.1u 0 66u 0 66.1u {vdd} 80u {vdd} 80.1u 0 100u 0 110u {vdd}
+ 124u {vdd} 124.1u 0 144u 0 244u {vdd})
rsupply supply vdd 2
vss vss 0 0
vpower pdsource 0 pwl(0 0 258u 0 258.001u {vdd} 268u {vdd} 268.001u 0)
rpower pdsource pd 1k
vcm cm 0 1.0

* Step the pin amplitude
* Each level is the peak on one pin. The MIM divider halves the source, so the sources run at twice that.
* The final amplitude returns for 4 us after each supply ramp, after the PD pulse and 8 us after
* the clipped mode, which leaves the period hold time to run out.
vamp26 amp26 0 pwl(0 0 5u 0 5.01u {lower_threshold/2} 10u {lower_threshold/2} 10.01u {final_amplitude}
+ 14u {final_amplitude} 14.01u 0
+ 76u 0 76.01u {final_amplitude} 80u {final_amplitude} 80.01u 0
+ 120u 0 120.01u {final_amplitude} 124u {final_amplitude} 124.01u 0
+ 254u 0 254.01u {final_amplitude} 258u {final_amplitude} 258.01u 0
+ 278u 0 278.01u {final_amplitude} 282u {final_amplitude} 282.01u 0
+ 340u 0 340.01u {final_amplitude} 344u {final_amplitude} 344.01u 0)
vamp35 amp35 0 pwl(0 0 36u 0 36.01u {hp_amplitude} 46u {hp_amplitude} 46.01u 0)
vmode38 mode38 0 pwl(0 0 284u 0 284.01u {mode_peak} 292u {mode_peak} 292.01u 0)
vmode53 mode53 0 pwl(0 0 292u 0 292.01u {mode_peak} 300u {mode_peak} 300.01u 0)
vmode63 mode63 0 pwl(0 0 300u 0 300.01u {mode_peak} 308u {mode_peak} 308.01u 0)
vmode82 mode82 0 pwl(0 0 308u 0 308.01u {mode_peak} 316u {mode_peak} 316.01u 0)
vmode112 mode112 0 pwl(0 0 316u 0 316.01u {mode_peak * fast_corner} 324u {mode_peak * fast_corner} 324.01u 0)
vmode115 mode115 0 pwl(0 0 324u 0 324.01u {mode_peak * fast_corner} 332u {mode_peak * fast_corner} 332.01u 0)
bmode mode 0 v = max(-{mode_clip}, min({mode_clip},
+ v(mode38) * sin(2 * pi * 3.8e6 * time) + v(mode53) * sin(2 * pi * 5.3e6 * time)
+ + v(mode63) * sin(2 * pi * 6.3e6 * time) + v(mode82) * sin(2 * pi * 8.2e6 * time)
+ + v(mode112) * sin(2 * pi * 11.2e6 * time) + v(mode115) * sin(2 * pi * 11.5e6 * time)))
bsp sp 0 v = 2 * (v(amp26) * sin(2 * pi * 26e6 * time) + v(amp35) * sin(2 * pi * 3.5e6 * time) + v(mode))
bsn sn 0 v = -v(sp)

* Drive each pin through the core's source impedance
* 11 pF of series MIM against 1 pF of pad and 10 pF of array halves the source, with 15 kohm to the common mode.
xc1p sp xp sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xpadp xp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xarrp xp vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xrlp xp cm vss sky130_fd_pr__res_high_po w=0.35 l=12
xc1n sn xn sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xpadn xn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xarrn xn vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xrln xn cm vss sky130_fd_pr__res_high_po w=0.35 l=12

* Device under test with the pin load on READY
xdut vdd vss xp xn pd ready vpeak amp_detector
xcpin ready vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
save ready vpeak
tran 2n 344u

* Check READY in each state
* Low states are checked for their highest value and high states for their lowest, so a glitch counts too.
* Each measure starts from a sentinel, because a failed one keeps its old value.
let errors = 0
let good = 1

let level = -10
meas tran level max v(ready) from=2u to=5u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "zero swing: READY high"
end

let level = -10
meas tran level max v(ready) from=5u to=10u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "half the lower threshold: READY high"
end

let level = -10
meas tran level min v(ready) from=12.01u to=14u
if level < -5
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "final amplitude: READY low 2 us after the step"
end

let level = -10
meas tran level max v(ready) from=34.01u to=36u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "swing lost: READY high 20 us after the step"
end

let level = -10
meas tran level max v(ready) from=36u to=46u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "high-pass mode: READY high"
end

* Check READY through each supply ramp and the PD pulse, then with the final amplitude
let level = -10
meas tran level max v(ready) from=66u to=76u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "supply ramp in 100 ns: READY high"
end

let level = -10
meas tran level min v(ready) from=78u to=80u
if level < -5
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "after the 100 ns ramp: READY low 2 us after the sine starts"
end

let level = -10
meas tran level max v(ready) from=100u to=120u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "supply ramp in 10 us: READY high"
end

let level = -10
meas tran level min v(ready) from=122u to=124u
if level < -5
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "after the 10 us ramp: READY low 2 us after the sine starts"
end

let level = -10
meas tran level max v(ready) from=144u to=254u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "supply ramp in 100 us: READY high"
end

let level = -10
meas tran level min v(ready) from=256u to=258u
if level < -5
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "after the 100 us ramp: READY low 2 us after the sine starts"
end

let level = -10
meas tran level max v(ready) from=259u to=278u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "PD release: READY high"
end

let level = -10
meas tran level min v(ready) from=280u to=282u
if level < -5
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "after the PD release: READY low 2 us after the sine starts"
end

* Count every READY pulse while the clipped mode runs
* The window runs 1 us past each mode, so a pulse as the mode stops counts too.
let level = -10
meas tran level max v(ready) from=284u to=293u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "clipped mode at 3.8 MHz: READY high"
end

let level = -10
meas tran level max v(ready) from=292u to=301u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "clipped mode at 5.3 MHz: READY high"
end

let level = -10
meas tran level max v(ready) from=300u to=309u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "clipped mode at 6.3 MHz: READY high"
end

let level = -10
meas tran level max v(ready) from=308u to=317u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "clipped mode at 8.2 MHz: READY high"
end

let level = -10
meas tran level max v(ready) from=316u to=325u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "clipped mode at 11.2 MHz: READY high"
end

let level = -10
meas tran level max v(ready) from=324u to=340u
if level < -5
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "clipped mode at 11.5 MHz or after it: READY high"
end

let level = -10
meas tran level min v(ready) from=342.01u to=344u
if level < -5
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "after the clipped mode: READY low 2 us after the sine starts"
end

* Print the figure only from a complete measurement
if good > 0
  echo "errors = $&errors"
else
  echo "READY measurement failed, no figure"
end
.endc

.end
