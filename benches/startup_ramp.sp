* OLERA slow-ramp start-up testbench
* VIN ramps from 0 to vdd over a long time with enable following it. The soft-start must not
* finish before VIN can carry 1.8 V, or the OTA winds up and VOUT follows VIN past 1.9 V.
.include ../cells/olera.spice
.param vdd=3.3
.param iload=100u
.param ramp=66u

vin vin 0 pwl(0 0 {ramp} {vdd})
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = {iload}*tanh(max(v(vl),0)/0.2)

* run length for the control block
.csparam stop_s={ramp + 40u}
.csparam settled_s={ramp + 35u}

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) v(vref) i(vin) i(vsense)
tran 20n $&stop_s

* peak, and the last time outside 1.8 V +- 2 %
let outside = abs(v(vout) - 1.8) gt 0.036
let settle_us = 1e6*vecmax(time*outside)
let vout_peak_v = vecmax(v(vout))
let vout_lowest_v = vecmin(v(vout))

* largest excursion of the VREF pin from its source's 1.2 V
let vref_excursion_mv = 1000*vecmax(abs(v(vref) - 1.2))
meas tran vin_current avg i(vin) from=$&settled_s to=$&stop_s
meas tran load_current avg i(vsense) from=$&settled_s to=$&stop_s
let ground_ua = 1e6*(-vin_current - load_current)
print ground_ua vout_lowest_v settle_us
if (ground_ua lt 25) or (vout_lowest_v lt -0.3)
  echo "bias dead, or VOUT below -0.3 V"
  let vout_peak_v = 99
  let vref_excursion_mv = 9999
end
print vout_peak_v vref_excursion_mv
.endc
.end
