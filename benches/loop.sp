* OLERA loop-gain testbench
* The regulator is assembled from its blocks so that the loop can be broken at VFB. The
* divider's 40 kOhm source against the input pair's gate capacitance is not a small ratio
* near the crossover, so the loop gain combines a voltage and a current injection.
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.csparam vset={1.8-0.6*sel}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}
.param iload=100u

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k

xcore vin 0 en vref vfb_ota gate hold core
xpass vin gate vout pass
xcomp gate vout 0 comp
xpiece gate vout vin 0 vref hold range12 range18 piece
xdiv vout vfb_div 0 range12 range18 divider
xsel vin 0 selpin range12 range18 select
xpull vin 0 vref vout hold range12 pulldown
xlim vin 0 gate gate vout vref hold limit
vinj vfb_ota vfb_div dc 0 ac 1
iinj 0 vfb_div dc 0 ac 0
cwg gate 0 10f
cwf vfb_ota 0 10f

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

* comp replica on its own source, to read Cc and Rz at the corner
vcomp cgate 0 dc 0 ac 1
xcompref cgate 0 0 comp

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies start at full value: ramped, as
* in the transient benches, the small-signal analyses after the fallback read no loop gain and
* no OTA current at slow, -40 C.
optran 1 1 1 100n 60u 0
save v(vout) v(vref) v(xcore.REFSS) v(vfb_ota) v(vfb_div) vinj#branch i(vin) i(vsense) i(vcomp)

* operating point, held to regulation and a live bias
op
let vout_dc = v(vout)
let refss_error_mv = 1e3*(v(xcore.REFSS) - v(vref))
let ground_current_ua = 1e6*(-i(vin) - i(vsense))
let settled = (abs(vout_dc - vset) le 0.02*vset) and (abs(refss_error_mv) le 1) and (ground_current_ua ge alive_ua)
print vout_dc refss_error_mv ground_current_ua

* voltage injection, then current injection into the divider side
ac dec 50 1 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 1g

* Cc from the replica at 1 kHz, Rz at 10 MHz
let zcomp = -1/ac1.i(vcomp)
let zcomp_im = imag(zcomp)
let zcomp_re = real(zcomp)
meas ac cc_im find zcomp_im at=1k
meas ac rz_ohm find zcomp_re at=10meg
let cc_pf = -1e12/(2*pi*1e3*cc_im)
let rz_kohm = rz_ohm/1e3

* loop gain from both injections (Middlebrook)
let tv = -ac1.v(vfb_div)/ac1.v(vfb_ota)
let ti = (1 + ac2.vinj#branch)/(-ac2.vinj#branch)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let ugf_hz = -1
meas ac ugf_hz when gain_db=0 fall=1
let dc_gain_db = gain_db[0]
let pm_deg = 0
if ugf_hz gt 0
  meas ac phase_at_ugf find phase_deg at=ugf_hz
  let pm_deg = 180 + phase_at_ugf
end

* count every 0 dB crossing, since a second one would hide behind the first
let above = gain_db gt 0
let crossings = 0
let index = 1
while index lt length(above)
  if above[index] ne above[index-1]
    let crossings = crossings + 1
  end
  let index = index + 1
end

* gain margin at the first -180 degree crossing, where there is one
let gm_db = 99
let phase_cross_hz = -1
meas ac phase_cross_hz when phase_deg=-180 cross=1
if phase_cross_hz gt 0
  meas ac gain_at_cross find gain_db at=phase_cross_hz
  let gm_db = -gain_at_cross
end

if (op1.settled eq 0) or (crossings ne 1)
  echo "operating point off regulation (VOUT, REFSS or ground current), or not one 0 dB crossing"
  let pm_deg = 0
  let gm_db = 0
end
print cc_pf rz_kohm
print dc_gain_db ugf_hz crossings
print pm_deg gm_db
.endc

.end
