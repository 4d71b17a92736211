* OLERA disabled testbench
.include ../cells/olera.spice
.param vdd=3.3
.param iload=5m

* supply ramp, enable held low through its source resistance
vin vin 0 pwl(0 0 10u {vdd})
ven ensrc 0 0
ren ensrc en 10k

* reference through its source resistance
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

xdut vin 0 en vref vout 0 olera

* load: 200 pF MIM and a sink that collapses near 0 V
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) i(vin)
tran 20n 40u

* off state over the last 5 us
let last = time ge 35u
let vout_off_mv = 1000*vecmax(abs(v(vout))*last)
let supply_off_na = 1e9*vecmax(abs(i(vin))*last)

* bench load must never drive VOUT far below ground
let vout_lowest_v = vecmin(v(vout))
print vout_off_mv supply_off_na vout_lowest_v
.endc

.end
