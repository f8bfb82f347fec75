* Squarer duty cycle
.include circuits/squarer.spice
.csparam vmid={vdd/2}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd sq_pd 0 0
vcm cm 0 1.1

* Drive each pin through the core's load and the pin capacitance
* The two 8 pF MIMs halve the 0.6 V source, so the pin swings 0.3 V peak, the regulated amplitude, behind 16 pF and 15 kohm.
vsp sp 0 sin(0 0.6 26e6 0 0 0)
vsn sn 0 sin(0 0.6 26e6 0 0 180)
xc1p sp xp sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xc2p xp vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xrlp xp cm vss sky130_fd_pr__res_high_po w=0.35 l=12
xc1n sn xn sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xc2n xn vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xrln xn cm vss sky130_fd_pr__res_high_po w=0.35 l=12

* Device under test
xdut vdd vss xp xn sq_pd clk_out squarer

* Load with four real clock pins and the rest of the tree
* The MIM stands for 96 more clock pins of about 1.8 fF and 100 fF of wire.
xff1 clk_out vss vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xff2 clk_out vss vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xff3 clk_out vss vdd vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xff4 clk_out vss vdd vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xcw clk_out vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

.control
set num_threads=1
save clk_out
tran 200p 0.75u

* Measure 10 cycles after 0.3 us of settling
* A 200 ps step keeps the run near 7 s, and its edge error of about 0.1 % per cycle averages out over the window.
* Each measure starts from a sentinel, because a failed one keeps its old value.
let start = 0.3e-6
let cycles = 10
let high = 0
let good = 1
let tfirst = -1
meas tran tfirst when v(clk_out)=vmid rise=1 td=$&start
if tfirst < 0
  let good = 0
end
let tlast = -1
let count = cycles + 1
meas tran tlast when v(clk_out)=vmid rise=$&count td=$&start
if tlast < 0
  let good = 0
end
let k = 1
while k <= cycles
  let trise = -1
  let tfall = -1
  meas tran trise when v(clk_out)=vmid rise=$&k td=$&start
  meas tran tfall when v(clk_out)=vmid fall=$&k td=$&tfirst
  if trise < 0
    let good = 0
  end
  if tfall < trise
    let good = 0
  end
  let high = high + tfall - trise
  let k = k + 1
end

* Print the figure only from a complete measurement
if good > 0
  let duty = 100 * high / (tlast - tfirst)
  echo "duty_pct = $&duty"
else
  echo "duty measurement failed, no figure"
end
.endc

.end
