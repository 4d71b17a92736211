* OLERA current-limit loop testbench
* The regulator is assembled from its blocks so that the limit loop can be broken where the
* limit's pull-up meets the pass gate. The main loop stays closed, so both share the gate as
* they do while the limit acts.
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.param vtarget=1.0

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k

xcore vin 0 en vref vfb gate hold core
xpass vin gate vout pass
xcomp gate vout 0 comp
xpiece gate vout vin 0 vref hold range12 range18 piece
xdiv vout vfb 0 range12 range18 divider
xsel vin 0 selpin range12 range18 select
xpull vin 0 vref vout hold range12 pulldown
xlim vin 0 gate pull vout vref hold limit
vinj gate pull dc 0 ac 1
iinj 0 pull dc 0 ac 0
cwg gate 0 10f
cwf vfb 0 10f

* load: 200 pF and 1 mA, and a conductance beside them
* The fixed conductance is held on by a DC source, since the optran fallback of an operating
* point reads waveforms at time 0. The sweep starts at 20 us, so the settling run, which ends
* before it, sees the fixed conductance alone.
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
vsweep sweep 0 dc 0 pwl(0 0 20u 0 120u 0.05)
vfixed fixed 0 dc 0
vheld held 0 dc 1
vramp ramp 0 pwl(0 0 5u 0 5.1u 1)
bres vl 0 i = v(vl)*(v(sweep) + v(fixed)*(v(held) + v(ramp)))
bmin vl 0 i = 1m*tanh(max(v(vl),0)/0.2)

.csparam target={vtarget}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled.
optran 1 1 1 100n 60u 0
save v(vout) v(gate) v(pull) v(sweep) i(vsense) vinj#branch v(xcore.REFSS) v(vref)

* find the conductance that holds VOUT at the target while the limit acts
* Where VOUT never falls that far, the conductance stays 0 and the checks below fail.
let conductance = 0
tran 50n 120u
meas tran conductance find v(sweep) when v(vout)=target fall=1 from=20u
alter vfixed dc = conductance

* refine it three times with half steps, since near the top of the hand-over VOUT moves
* steeply with the conductance
* Plots are named by a counter that every analysis advances, so each is read by its name.
set previous = $curplot
op
let refined = {$previous}.conductance*sqrt(v(vout)/target)
alter vfixed dc = refined
set previous = $curplot
op
let refined = {$previous}.refined*sqrt(v(vout)/target)
alter vfixed dc = refined
set previous = $curplot
op
let refined = {$previous}.refined*sqrt(v(vout)/target)
alter vfixed dc = refined

* operating point, held near the target with the pull-up conducting
op
let vout_dc = v(vout)
let limit_ma = 1e3*i(vsense)
let pull_ua = -1e6*vinj#branch
let refss_error_mv = 1e3*(v(xcore.REFSS) - v(vref))
print vout_dc limit_ma pull_ua refss_error_mv

* limit loop gain, voltage then current injection (Middlebrook)
set operating = $curplot
ac dec 50 1 1g
set voltage = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 1g
let tv = -{$voltage}.v(pull)/{$voltage}.v(gate)
let ti = (1 + vinj#branch)/(-vinj#branch)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let dc_gain_db = gain_db[0]

* margin from -180 degrees at every 0 dB crossing, since near the top of the hand-over the
* gain crosses three times: the main loop holds the gate below its own crossover
let above = gain_db gt 0
let crossings = 0
let pm_deg = 180
let ugf_hz = 0
let index = 1
while index lt length(above)
  if above[index] ne above[index-1]
    let crossings = crossings + 1
    let shifted = phase_deg[index] + 180
    let margin = abs(shifted - 360*floor((shifted + 180)/360))
    let pm_deg = min(pm_deg, margin)
    let ugf_hz = real(frequency[index])
  end
  let index = index + 1
end
print dc_gain_db ugf_hz crossings pm_deg
set margins = $curplot

* settling from 1 mA onto the conductance, 100 ns edge at 5 us
alter vheld dc = 0
tran 10n 15u
let settle_s = 15e-6
meas tran vout_final avg v(vout) from=14u to=15u
let error = abs(v(vout) - vout_final)
meas tran settle_s when error=0.02*vout_final cross=last from=5u
let settle_us = 1e6*(settle_s - 5e-6)

* count passes from one side of a 1 % band around the final value to the other
let band = 0.01*vout_final
let low = v(vout) lt (vout_final - band)
let high = v(vout) gt (vout_final + band)
let rings = 0
let side = 1
let index = 0
while index lt length(low)
  if side eq 1
    if low[index] eq 1
      let rings = rings + 1
      let side = -1
    end
  else
    if high[index] eq 1
      let rings = rings + 1
      let side = 1
    end
  end
  let index = index + 1
end
print vout_final settle_us rings

* report failing figures unless the limit held VOUT near the target with a live bias
let pm_deg = {$margins}.pm_deg
let held = (abs({$operating}.vout_dc - target) le 0.1*target) and ({$operating}.pull_ua ge 1) and (abs({$operating}.refss_error_mv) le 1)
if held eq 0
  echo "VOUT not held near the target by the limit, or REFSS off VREF"
  let pm_deg = 0
  let rings = 99
end
print pm_deg rings
.endc

.end
