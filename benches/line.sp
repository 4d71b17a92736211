* OLERA line-regulation testbench
.include ../cells/olera.spice
.param vdd=3.3

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout olera
vsense vout vl 0
bload vl 0 i = 5m*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
save v(vout) i(vin) i(vsense)
* DC rejection over the whole VIN range, from the spread of VOUT
dc vin 2.4 3.6 0.01
let ground_min_ua = 1e6*vecmin(-i(vin) - i(vsense))
let vout_spread_uv = 1e6*(vecmax(v(vout)) - vecmin(v(vout)))
let rejection_db = 20*log10(1.2/max(vout_spread_uv*1e-6, 1e-9))
print ground_min_ua vout_spread_uv
if ground_min_ua lt 25
  echo "bias dead: ground current below half its 50 uA at typical"
  let rejection_db = 0
end
print rejection_db
.endc
.end
