* OLERA ground-current testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.csparam vset={1.8-0.6*sel}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
xdut vin 0 en vref vout selpin olera

* 0.1 mA load through an ammeter
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
bload vl 0 i = 100u*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) v(vref) v(xdut.xcore.REFSS) i(vin) i(vsense)

* take the current from a transient, since a DC point can hide a dead bias
tran 20n 30u
meas tran vin_current avg i(vin) from=20u to=30u
meas tran load_current avg i(vsense) from=20u to=30u
meas tran vout_settled avg v(vout) from=20u to=30u
meas tran refss_settled avg v(xdut.xcore.REFSS) from=20u to=30u
meas tran vref_settled avg v(vref) from=20u to=30u
let refss_error_mv = 1e3*(refss_settled - vref_settled)
let iq_ua = 1e6*(-vin_current - load_current)
print vout_settled refss_error_mv

* a dead bias leaves only the divider's 10 uA
if (iq_ua lt alive_ua) or (abs(vout_settled - vset) gt 0.02*vset) or (abs(refss_error_mv) gt 1)
  echo "bias dead or regulator out of regulation: ground current, VOUT or REFSS"
  let iq_ua = 9999
end
print iq_ua
.endc
.end
