* OLERA brown-out testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=5m
.param low=1.8

* VIN dips from vdd to low for 10 us and returns from 32 us
vin vin 0 pwl(0 {vdd} 20u {vdd} 22u {low} 32u {low} 34u {vdd})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.csparam load_a={iload}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vin) v(vout) i(vin) v(xdut.xcore.ready) v(xdut.xcore.REFSS)
tran 10n 60u

* bias alive and in regulation before the dip and at the end
let before = (time ge 18u)*(time le 20u)
let final = time ge 58u
let ground = -i(vin) - load_a*tanh(v(vout)/0.2)
let ground_before_ua = 1e6*vecmin(ground + 1*(1 - before))
let ground_end_ua = 1e6*vecmin(ground + 1*(1 - final))
let vout_before = vecmin(v(vout) + 99*(1 - before))

* lockout asserted and soft-start reset during the dip
let dip = (time ge 22u)*(time le 32u)
let ready_dip_v = vecmin(v(xdut.xcore.ready) + 99*(1 - dip))
let refss_dip_v = vecmin(v(xdut.xcore.REFSS) + 99*(1 - dip))

* settling and peak counted from the start of VIN's return
let after = time ge 32u
let outside = (abs(v(vout) - 1.8) gt 0.036)*after
let settle_us = 1e6*(vecmax(time*outside) - 32u)
let settle_us = max(settle_us, 0)
let vout_peak_v = vecmax(v(vout)*after)
let vout_lowest_v = vecmin(v(vout))
print ground_before_ua ground_end_ua vout_before ready_dip_v refss_dip_v vout_lowest_v
if (ground_before_ua lt 25) or (ground_end_ua lt 25) or (abs(vout_before - 1.8) gt 0.036) or (vout_lowest_v lt -0.3)
  echo "bias dead, VOUT out of regulation before the dip, or VOUT below -0.3 V"
  let settle_us = 999
  let vout_peak_v = 99
end
if (ready_dip_v gt 0.1) or (refss_dip_v gt 0.1)
  echo "the dip did not assert the lockout and reset the soft-start"
  let settle_us = 999
  let vout_peak_v = 99
end
print settle_us vout_peak_v
.endc
.end
