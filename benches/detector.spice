* Amplitude detector READY states
.include circuits/amp_detector.spice

* Set the stimulus levels in volts peak on each pin
* The lower threshold is the one at tt. Half of it stays below the lower threshold at every corner.
.param lower_threshold=0.091
.param final_amplitude=0.22
.param hp_amplitude=0.9
.csparam vmid={vdd/2}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vcm cm 0 1.0

* Step the pin amplitude
* Each level is the peak on one pin. The MIM divider halves the source, so the sources run at twice that.
vamp26 amp26 0 pwl(0 0 5u 0 5.01u {lower_threshold/2} 10u {lower_threshold/2} 10.01u {final_amplitude}
+ 14u {final_amplitude} 14.01u 0)
vamp35 amp35 0 pwl(0 0 36u 0 36.01u {hp_amplitude})
bsp sp 0 v = 2 * (v(amp26) * sin(2 * pi * 26e6 * time) + v(amp35) * sin(2 * pi * 3.5e6 * time))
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
tran 2n 46u

* Check READY in each state
* Low states are checked for their highest value and high states for their lowest, so a glitch counts too.
* Each measure starts from a sentinel, because a failed one keeps its old value.
let errors = 0
let good = 1

let level = -1
meas tran level max v(ready) from=2u to=5u
if level < 0
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "zero swing: READY high"
end

let level = -1
meas tran level max v(ready) from=5u to=10u
if level < 0
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "half the lower threshold: READY high"
end

let level = -1
meas tran level min v(ready) from=12.01u to=14u
if level < 0
  let good = 0
end
if level < vmid
  let errors = errors + 1
  echo "final amplitude: READY low 2 us after the step"
end

let level = -1
meas tran level max v(ready) from=34.01u to=36u
if level < 0
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "swing lost: READY high 20 us after the step"
end

let level = -1
meas tran level max v(ready) from=36u to=46u
if level < 0
  let good = 0
end
if level > vmid
  let errors = errors + 1
  echo "high-pass mode: READY high"
end

* Print the figure only from a complete measurement
if good > 0
  echo "errors = $&errors"
else
  echo "READY measurement failed, no figure"
end
.endc

.end
