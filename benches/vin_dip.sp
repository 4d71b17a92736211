* OLERA VIN dip testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=100u
.param dwell=50n
.param edge=0.5u

* VIN falls to 1.7 V from 5 us, stays for dwell and returns, in edges of length edge.
* The two edges are separate sources in series, so a zero dwell still gives increasing PWL times.
.param fall=5u
vsupply supply 0 {vdd}
vfall lowered supply pwl(0 0 {fall} 0 {fall + edge} {1.7 - vdd})
vrise vin lowered pwl(0 0 {fall + edge + dwell} 0 {fall + 2*edge + dwell} {vdd - 1.7})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.csparam load_a={iload}
.csparam fall_s={fall}
.csparam stop_s={fall + 20.5u + dwell}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(vout) i(vsupply) v(xdut.xcore.ready) v(xdut.xcore.REFSS)
tran 10n $&stop_s

* bias alive and in regulation before the dip
let before = (time ge fall_s - 2u)*(time le fall_s)
let ground = -i(vsupply) - load_a*tanh(v(vout)/0.2)
let ground_before_ua = 1e6*vecmin(ground + 1*(1 - before))
let vout_before = vecmin(v(vout) + 99*(1 - before))
let vout_before_high = vecmax(v(vout)*before)

* lockout and soft-start during the dip, for the record
let dip = time ge fall_s
let ready_lowest_v = vecmin(v(xdut.xcore.ready) + 99*(1 - dip))
let refss_lowest_v = vecmin(v(xdut.xcore.REFSS) + 99*(1 - dip))
let vout_lowest_v = vecmin(v(vout) + 99*(1 - dip))

* peak from the start of the fall, and VOUT at the end
let vout_peak_v = vecmax(v(vout)*dip)
let vout_all = v(vout)
let vout_end = vout_all[length(vout_all)-1]
let outside = (abs(v(vout) - 1.8) gt 0.036)*dip
let settle_us = 1e6*(vecmax(time*outside) - fall_s)
print ground_before_ua vout_before vout_before_high ready_lowest_v refss_lowest_v vout_lowest_v vout_end settle_us
if (ground_before_ua lt 25) or (abs(vout_before - 1.8) gt 0.036) or (abs(vout_before_high - 1.8) gt 0.036)
  echo "bias dead or VOUT out of regulation before the dip"
  let vout_peak_v = 99
end
if abs(vout_end - 1.8) gt 0.036
  echo "VOUT not back within 2 % at the end of the run"
  let vout_peak_v = 99
end
print vout_peak_v
.endc
.end
