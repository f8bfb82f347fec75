KOMET-XTAL negative resistance at both code extremes

* Set supplies and static controls
.csparam c0 = 1.5p
.csparam ctarget = 13.9p
.csparam vhigh = {vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vsqpd sq_pd 0 0
vhp0 hp_sel0 0 0
vhp1 hp_sel1 0 0

* Drive every code line from one source
vcode codesrc 0 0
rcode codesrc code 1k

* Hold vpeak below the detector's zero-swing level at every corner, so the regulator keeps the tail at full current
rpeaktop vdd vpeak 250k
rpeakbot vpeak vss 100k

* Load the pins with every block
xbias vdd vss pd ibias gm_bias
* READY low: the core's tail at the start-up ceiling of the code
xcore vdd vss xp xn ibias vpeak pd hp_sel0 hp_sel1 vss code code code code code code code xtal_core
xsquarer vdd vss xp xn sq_pd clk_out squarer
cclkload clk_out vss 20f
xcoarsep xp vss
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ coarse_array
xcoarsen xn vss
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ coarse_array
xfinep xp vss
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ fine_array
xfinen xn vss
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code
+ fine_array

* Add the pads
cpadp xp vss 1p
cpadn xn vss 1p

* Inject the test current
itest xn xp dc 0 ac 1

.nodeset v(xbias.vn)=0.6 v(xbias.vp)={vdd-0.9}

.control
set num_threads=1
save xp xn ibias vdd
let w = 2*pi*26e6

* Check the bias came up
op
let ibias_ua = 1e6*@m.xcore.xref.msky130_fd_pr__nfet_01v8[id]
echo "bias_ua = $&ibias_ua"
if ibias_ua < 1
  echo "error: bias is off, no figure"
  quit 1
end

* Measure all-zero code
ac lin 1 26e6 26e6
let yzero = 1/(v(xp)-v(xn))
let clzero = imag(yzero)/w
let rzero = -real(1/(yzero + j(w*c0)))
let clzeropf = 1e12*clzero
let gzero_ms = -1e3*real(yzero)
echo "g_zero_ms = $&gzero_ms"
echo "cl_zero_pf = $&clzeropf"
echo "rneg_zero_ohm = $&rzero"
set rzero = "$&rzero"

* Measure all-one code, load raised to ctarget only where it falls short
alter vcode dc = $&vhigh
ac lin 1 26e6 26e6
let yone = 1/(v(xp)-v(xn))
let clone = imag(yone)/w
let cadd = ctarget - c0 - clone
if cadd < 0
  let cadd = 0
end
let rone = -real(1/(yone + j(w*(c0 + cadd))))
let clonepf = 1e12*clone
let caddpf = 1e12*cadd
let gone_ms = -1e3*real(yone)

* Report the all-one extreme and the smaller
let rmin = $rzero
if rone < rmin
  let rmin = rone
end
echo "g_one_ms = $&gone_ms"
echo "cl_one_pf = $&clonepf"
echo "c_added_pf = $&caddpf"
echo "rneg_one_ohm = $&rone"
echo "rneg_min_ohm = $&rmin"
.endc
.end
