* OLERA line-regulation testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
.csparam vset={1.8-0.6*sel}
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}

* At 5 mA, VIN moves from vdd to 2.4 V, settles, ramps to 3.6 V over 1.2 ms and back over 1.2 ms
vin vin 0 pwl(0 {vdd} 10u 2.4 50u 2.4 1250u 3.6 1260u 3.6 2460u 2.4)
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
xdut vin 0 en vref vout selpin olera
vsense vout vl 0
bload vl 0 i = 5m*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) i(vin) i(vsense)

* prove the bias alive at the corner's own VIN
op
let ground_ua = 1e6*(-i(vin) - i(vsense))
print ground_ua

* Slow ramps up and down stand in for a DC sweep, which signoff's simulator mode solves point by
* point from scratch. VOUT lags the ramp by a small dynamic error of opposite sign on the two
* ramps, so their mean at each VIN is the static curve.
tran 10u 2460u 0 4u
let ramps = (time ge 50u)*(time le 1250u) + (time ge 1260u)
let ground_min_ua = 1e6*vecmin(-i(vin) - i(vsense) + 1*(1 - ramps))
linearize v(vout)
let vout = v(vout)
let up = vout[5,125]
let down = vout[246,126]
let static = (up + down)/2
let vout_spread_uv = 1e6*(vecmax(static) - vecmin(static))
let lag_uv = 1e6*vecmax(abs(up - down))/2
let rejection_db = 20*log10(1.2/max(vout_spread_uv*1e-6, 1e-9))
let ground_min_ua = tran1.ground_min_ua
let vout_mean_v = mean(static)
print ground_min_ua vout_mean_v vout_spread_uv lag_uv
if (op1.ground_ua lt alive_ua) or (ground_min_ua lt alive_ua) or (length(vout) ne 247)
  echo "bias dead: ground current below the alive level of the range"
  let rejection_db = 0
end
if abs(vout_mean_v - vset) gt 0.02*vset
  echo "VOUT outside 2 % of its setting in the selected range"
  let rejection_db = 0
end
print rejection_db
.endc
.end
