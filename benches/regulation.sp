* OLERA regulation testbench
.include ../cells/olera.spice
.param vdd=3.3

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout olera

* load current set by vload (amperes per volt), collapsing near 0 V
vload ctl 0 100u
vsense vout vl 0
bload vl 0 i = v(ctl)*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
save v(vout) i(vin) i(vsense)

* prove the bias alive at the corner's own VIN
op
let ground_ua = 1e6*(-i(vin) - i(vsense))
let alive = ground_ua ge 25
print ground_ua

* sweep VIN at 0.1 and 5 mA
dc vin 2.4 3.6 0.05 vload 100u 5m 4.9m
let ground_min_ua = 1e6*vecmin(-i(vin) - i(vsense))
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
print ground_min_ua

* report failing figures for a dead bias anywhere in the sweep
if (op1.alive eq 0) or (ground_min_ua lt 25)
  echo "bias dead: ground current below half its 50 uA at typical"
  let vout_min_v = 0
  let vout_max_v = 99
end
print vout_min_v vout_max_v
.endc
.end
