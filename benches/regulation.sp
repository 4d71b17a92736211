* OLERA regulation testbench
.include ../cells/olera.spice
.param vdd=3.3
.param sel=0
* the bias counts as alive above 25 uA, half the 1.8 V range's typical ground current; the
* 1.2 V range draws no divider current, so its check is 10 uA lower
.csparam alive_ua={25 - 10*sel}

* VIN ramps 2.4 to 3.6 V at 0.1 mA, the load rises to 5 mA, and VIN ramps back down.
* Slow ramps in one transient stand in for a DC sweep: signoff's simulator mode solves every
* point of a .dc from scratch through gmin stepping, which cost 50 operating points a sample.
vin vin 0 pwl(0 {vdd} 5u 2.4 10u 2.4 1010u 3.6 1026u 3.6 2026u 2.4)
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* range select at VIN level through 10 kOhm, low for 1.8 V and high for 1.2 V
esel selsrc 0 vin 0 {sel}
rsel selsrc selpin 10k
xdut vin 0 en vref vout selpin olera

* load current set by ctl (amperes per volt), collapsing near 0 V
vload ctl 0 pwl(0 100u 1010u 100u 1016u 5m)
vsense vout vl 0
bload vl 0 i = v(ctl)*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) i(vin) i(vsense) v(xdut.xpull.pull)

* prove the bias alive at the corner's own VIN
op
let ground_ua = 1e6*(-i(vin) - i(vsense))
let alive = ground_ua ge alive_ua
print ground_ua

* each load over its own VIN ramp; the load's change between them is the load step's business
tran 2u 2026u 0 4u
let light = (time ge 10u)*(time le 1010u)
let heavy = (time ge 1026u)*(time le 2026u)
let judged = light + heavy
let ground = -i(vin) - i(vsense)
let ground_min_ua = 1e6*vecmin(ground + 1*(1 - judged))
let vout_min_v = vecmin(v(vout) + 99*(1 - judged))
let vout_max_v = vecmax(v(vout)*judged)
let light_min_v = vecmin(v(vout) + 99*(1 - light))
let light_max_v = vecmax(v(vout)*light)
let heavy_min_v = vecmin(v(vout) + 99*(1 - heavy))
let heavy_max_v = vecmax(v(vout)*heavy)

* the 1.2 V range's pull-down must stay off in regulation
let pulldown_v = vecmax(v(xdut.xpull.pull)*judged)
print ground_min_ua light_min_v light_max_v heavy_min_v heavy_max_v

* report failing figures for a dead bias anywhere in the ramps
if (op1.alive eq 0) or (ground_min_ua lt alive_ua)
  echo "bias dead: ground current below the alive level of the range"
  let vout_min_v = 0
  let vout_max_v = 99
  let pulldown_v = 99
end
print vout_min_v vout_max_v pulldown_v
.endc
.end
