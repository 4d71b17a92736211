* OLERA start-up testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.csparam vset={1.8-0.6*sel}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}
.param iload=100u
.param refrise=0

* VIN from 0 to vdd in 10 us, enable following VIN
vin vin 0 pwl(0 0 10u {vdd})
ren vin en 10k

* reference held at 1.2 V, or rising with VIN as a reference on the same rail would (refrise=1)
vref vrefsrc 0 pwl(0 {1.2*(1-refrise)} 10u 1.2)
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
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
save v(vout) i(vin) i(vsense)
tran 10n 40u

* last time outside the set VOUT +- 2 %, so a VOUT that never settles reads 40 us
let outside = abs(v(vout) - vset) gt 0.02*vset
let settle_us = 1e6*vecmax(time*outside)
let vout_peak_v = vecmax(v(vout))
let vout_lowest_v = vecmin(v(vout))

* ground current once settled, which a dead bias leaves at the divider's 10 uA
meas tran vin_current avg i(vin) from=35u to=40u
meas tran load_current avg i(vsense) from=35u to=40u
let ground_ua = 1e6*(-vin_current - load_current)
print ground_ua vout_lowest_v
if (ground_ua lt alive_ua) or (vout_lowest_v lt -0.3)
  echo "bias dead, or VOUT below -0.3 V"
  let settle_us = 999
  let vout_peak_v = 99
end
print settle_us vout_peak_v
.endc
.end
