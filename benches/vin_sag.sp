* OLERA VIN sag testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=5m
.param low=2.0
.param dwell=10u
.param edge=1u
.param fall=20u

* VIN falls from vdd to low in edge from 20 us, stays for dwell and returns in edge
vin vin 0 pwl(0 {vdd} {fall} {vdd} {fall + edge} {low} {fall + edge + dwell} {low} {fall + 2*edge + dwell} {vdd})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.csparam load_a={iload}
.csparam fall_s={fall}
.csparam return_s={fall + edge + dwell}
.csparam stop_s={fall + 2*edge + dwell + 20u}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(vout) i(vin) v(vref) v(xdut.xcore.ready) v(xdut.xcore.REFSS)
tran 5n $&stop_s

* settled before the sag
let before = (time ge fall_s - 2u)*(time le fall_s)
let ground = -i(vin) - load_a*tanh(v(vout)/0.2)
let ground_before_ua = 1e6*vecmin(ground + 1*(1 - before))
let vout_before = vecmin(v(vout) + 99*(1 - before))
let vout_before_high = vecmax(v(vout)*before)
let refss_error_mv = 1e3*vecmax(abs(v(xdut.xcore.REFSS) - v(vref))*before)
let ready_before_v = vecmin(v(xdut.xcore.ready) - 0.5*v(vin) + 99*(1 - before))

* extremes of VOUT from the start of the fall
let sag = time ge fall_s
let vout_lowest_v = vecmin(v(vout) + 99*(1 - sag))
let vout_highest_v = vecmax(v(vout)*sag)
let excursion_mv = 1e3*max(vout_before - vout_lowest_v, vout_highest_v - vout_before)

* VOUT held at the low level, just before VIN returns
let held = (time ge return_s - 1u)*(time le return_s)
let vout_held_v = vecmin(v(vout) + 99*(1 - held))

* time out of the 2 % band, settling from the start of the return, and VOUT at the end
let outside = (abs(v(vout) - 1.8) gt 0.036)*sag
let band_time = integ(outside)
let outside_us = 1e6*band_time[length(band_time)-1]
let settle_us = max(1e6*(vecmax(time*outside) - return_s), 0)
let vout_all = v(vout)
let vout_end = vout_all[length(vout_all)-1]

* changes of ready from the start of the fall
let high = v(xdut.xcore.ready) gt 0.5*v(vin)
let points = length(high)
let step = abs(high[1,points-1] - high[0,points-2])
let ready_changes = mean(step*sag[1,points-1])*(points-1)

print ground_before_ua vout_before refss_error_mv vout_lowest_v vout_highest_v vout_held_v outside_us settle_us vout_end ready_changes
if (ground_before_ua lt 25) or (abs(vout_before - 1.8) gt 0.036) or (abs(vout_before_high - 1.8) gt 0.036) or (refss_error_mv gt 1) or (ready_before_v lt 0)
  echo "regulator not settled before the sag: ground current, VOUT, REFSS or ready"
  let excursion_mv = 9999
end
if ready_changes gt 0
  echo "ready changed during the sag: the lockout tripped, so VOUT restarted through the soft-start"
  let excursion_mv = 9999
end
if abs(vout_end - 1.8) gt 0.036
  echo "VOUT not back within 2 % at the end of the run"
  let excursion_mv = 9999
end
print excursion_mv
.endc
.end
