KOMET-XTAL bias start-up

vss vss 0 0

* Power the reference copy from the start
vsupply0 supply0 0 {vdd}
rsupply0 supply0 vdd0 1
vpdsrc0 pdsrc0 0 0
rpd0 pdsrc0 pd0 1k
xbias0 vdd0 vss pd0 ibias0 gm_bias
vbias0 ibias0 coreibias0 0
vcore0 vdd0 corevdd0 0
* READY low and the lowest code: the core's tail at its lowest start-up ceiling
xcore0 corevdd0 vss xp0 xn0 coreibias0 vpeak0 pd0 vss vss vss vss vss vss vss vss vss vss xtal_core
rpeaktop0 vdd0 vpeak0 250k
rpeakbot0 vpeak0 vss 100k
xloadp0 xp0 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xloadn0 xn0 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Ramp the supply in 100 ns
vsupply1 supply1 0 pwl(0 0 1u 0 1.1u {vdd})
rsupply1 supply1 vdd1 1
vpdsrc1 pdsrc1 0 0
rpd1 pdsrc1 pd1 1k
xbias1 vdd1 vss pd1 ibias1 gm_bias
vbias1 ibias1 coreibias1 0
vcore1 vdd1 corevdd1 0
xcore1 corevdd1 vss xp1 xn1 coreibias1 vpeak1 pd1 vss vss vss vss vss vss vss vss vss vss xtal_core
rpeaktop1 vdd1 vpeak1 250k
rpeakbot1 vpeak1 vss 100k
xloadp1 xp1 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xloadn1 xn1 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Ramp the supply in 100 us
vsupply2 supply2 0 pwl(0 0 1u 0 101u {vdd})
rsupply2 supply2 vdd2 1
vpdsrc2 pdsrc2 0 0
rpd2 pdsrc2 pd2 1k
xbias2 vdd2 vss pd2 ibias2 gm_bias
vbias2 ibias2 coreibias2 0
vcore2 vdd2 corevdd2 0
xcore2 corevdd2 vss xp2 xn2 coreibias2 vpeak2 pd2 vss vss vss vss vss vss vss vss vss vss xtal_core
rpeaktop2 vdd2 vpeak2 250k
rpeakbot2 vpeak2 vss 100k
xloadp2 xp2 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xloadn2 xn2 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Release power-down at steady supply
vsupply3 supply3 0 {vdd}
rsupply3 supply3 vdd3 1
vpdsrc3 pdsrc3 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rpd3 pdsrc3 pd3 1k
xbias3 vdd3 vss pd3 ibias3 gm_bias
vbias3 ibias3 coreibias3 0
vcore3 vdd3 corevdd3 0
xcore3 corevdd3 vss xp3 xn3 coreibias3 vpeak3 pd3 vss vss vss vss vss vss vss vss vss vss xtal_core
rpeaktop3 vdd3 vpeak3 250k
rpeakbot3 vpeak3 vss 100k
xloadp3 xp3 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xloadn3 xn3 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Start the reference on its on state and every filter discharged
.nodeset v(xbias0.vn)=0.6 v(xbias0.vp)={vdd-0.9}
.ic v(xcore0.reg)=0 v(xcore1.reg)=0 v(xcore2.reg)=0 v(xcore3.reg)=0

.control
set num_threads=1
save vbias0#branch vbias1#branch vbias2#branch vbias3#branch vcore0#branch vcore1#branch vcore2#branch vcore3#branch xcore0.reg xcore1.reg xcore2.reg xcore3.reg
tran 10n 125u 0 20n

* Average each current over the last 10 us
let good = 1
let ib0 = -1
let ic0 = -1
let vr0 = -1
meas tran ib0 avg vbias0#branch from=115u to=125u
meas tran ic0 avg vcore0#branch from=115u to=125u
meas tran vr0 avg xcore0.reg from=115u to=125u
if ib0 <= 0
  let good = 0
end
if ic0 <= 0
  let good = 0
end
let ib1 = -1
let ic1 = -1
let vr1 = -1
meas tran ib1 avg vbias1#branch from=115u to=125u
meas tran ic1 avg vcore1#branch from=115u to=125u
meas tran vr1 avg xcore1.reg from=115u to=125u
if ib1 <= 0
  let good = 0
end
if ic1 <= 0
  let good = 0
end
let ib2 = -1
let ic2 = -1
let vr2 = -1
meas tran ib2 avg vbias2#branch from=115u to=125u
meas tran ic2 avg vcore2#branch from=115u to=125u
meas tran vr2 avg xcore2.reg from=115u to=125u
if ib2 <= 0
  let good = 0
end
if ic2 <= 0
  let good = 0
end
let ib3 = -1
let ic3 = -1
let vr3 = -1
meas tran ib3 avg vbias3#branch from=115u to=125u
meas tran ic3 avg vcore3#branch from=115u to=125u
meas tran vr3 avg xcore3.reg from=115u to=125u
if ib3 <= 0
  let good = 0
end
if ic3 <= 0
  let good = 0
end
if good < 1
  echo "error: a current measurement failed, no figure"
  quit 1
end

* Refer each case to the reference copy
let iref = ib0
if iref < 1e-6
  echo "error: the reference copy did not reach its on state, no figure"
  quit 1
end
let fast = ib1 / iref
let ramp = ib2 / iref
let wake = ib3 / iref
let bias_ua = 1e6 * iref
let core_ua = 1e6 * ic0
let core_fast_ua = 1e6 * ic1
let core_ramp_ua = 1e6 * ic2
let core_wake_ua = 1e6 * ic3
echo "bias_on_ua = $&bias_ua"
echo "bias_ratio_fast_ramp = $&fast"
echo "bias_ratio_slow_ramp = $&ramp"
echo "bias_ratio_wake = $&wake"
echo "core_on_ua = $&core_ua"
echo "core_fast_ramp_ua = $&core_fast_ua"
echo "core_slow_ramp_ua = $&core_ramp_ua"
echo "core_wake_ua = $&core_wake_ua"
echo "reg_fast_ramp_v = $&vr1"
echo "reg_slow_ramp_v = $&vr2"
echo "reg_wake_v = $&vr3"

* Print the case farthest from the reference
let worst = fast
if abs(ramp - 1) > abs(worst - 1)
  let worst = ramp
end
if abs(wake - 1) > abs(worst - 1)
  let worst = wake
end
echo "bias_ratio = $&worst"
.endc
.end
