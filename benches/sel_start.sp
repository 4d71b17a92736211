* OLERA range change during start-up
.include ../cells/olera.spice
.param vdd=3.3
.param iload=100u
.param first=1
.csparam vset={1.2 + 0.6*(1-first)}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*first}

* VIN from 0 to vdd in 10 us, enable following VIN
vin vin 0 pwl(0 0 10u {vdd})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* SEL at VIN level, starting at first, changing at 6 us (in the lockout) and back at 12 us
* (in the soft-start), 100 ns edges through 10 kOhm
vstate state 0 pwl(0 {first} 6u {first} 6.1u {1-first} 12u {1-first} 12.1u {first})
bsel selsrc 0 v = v(vin)*v(state)
rsel selsrc selpin 10k

xdut vin 0 en vref vout selpin olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) i(vin) i(vsense) v(xdut.xpull.pull)
tran 10n 45u

* last time outside the final setting +- 2 %, from the last change of SEL; 0 where VOUT already
* sat in it then
let outside = (abs(v(vout) - vset) gt 0.02*vset)*(time ge 12u)
let settle_us = max(1e6*vecmax(time*outside) - 12, 0)
let vout_peak_v = vecmax(v(vout))
let vout_lowest_v = vecmin(v(vout))

* ground current and the pull-down once settled
meas tran vin_current avg i(vin) from=40u to=45u
meas tran load_current avg i(vsense) from=40u to=45u
meas tran pulldown_end_v avg v(xdut.xpull.pull) from=40u to=45u
let ground_ua = 1e6*(-vin_current - load_current)
print ground_ua pulldown_end_v vout_lowest_v vout_peak_v

* a wrong final state: dead bias, pull-down still on, VOUT above 1.9 V or far below ground
if (ground_ua lt alive_ua) or (pulldown_end_v gt 0.5) or (vout_peak_v gt 1.9) or (vout_lowest_v lt -0.3)
  echo "wrong state after the range changes: bias, pull-down or VOUT"
  let settle_us = 999
end
print settle_us
.endc
.end
