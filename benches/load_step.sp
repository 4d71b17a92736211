* OLERA load-step testbench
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

* 0.1 to 5 mA at 20 us and back at 50 us, 1 us edges
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
vsense vout vl 0
vload ctl 0 pwl(0 100u 20u 100u 21u 5m 50u 5m 51u 100u 80u 100u)
bload vl 0 i = v(ctl)*tanh(max(v(vl),0)/0.2)

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies ramp over its first 10 us: stepped,
* they left the bias dead in one sample of regulation (slow, -40 C).
optran 1 1 1 100n 60u 10u
save v(vout) v(vref) v(xdut.xcore.REFSS) i(vin) i(vsense)
tran 5n 80u

* settled levels just before each edge and at the end
meas tran light_v avg v(vout) from=18u to=20u
meas tran heavy_v avg v(vout) from=48u to=50u
meas tran final_v avg v(vout) from=78u to=80u

* regulation and a live bias before the first edge
meas tran refss_settled avg v(xdut.xcore.REFSS) from=18u to=20u
meas tran vref_settled avg v(vref) from=18u to=20u
meas tran vin_current avg i(vin) from=18u to=20u
meas tran load_current avg i(vsense) from=18u to=20u
let refss_error_mv = 1e3*(refss_settled - vref_settled)
let ground_current_ua = 1e6*(-vin_current - load_current)

* extremes after each edge
meas tran rise_min min v(vout) from=20u to=50u
meas tran rise_max max v(vout) from=20u to=50u
meas tran fall_min min v(vout) from=50u to=80u
meas tran fall_max max v(vout) from=50u to=80u

* deviations from the level settled before the edge and the one it settles to
let undershoot_mv = 1000*max(max(light_v, heavy_v) - rise_min, max(heavy_v, final_v) - fall_min)
let overshoot_mv = 1000*max(rise_max - min(light_v, heavy_v), fall_max - min(heavy_v, final_v))
print light_v heavy_v final_v refss_error_mv ground_current_ua
if (abs(light_v - vset) gt 0.02*vset) or (abs(refss_error_mv) gt 1) or (ground_current_ua lt alive_ua)
  echo "regulator not settled before the step: VOUT, REFSS or ground current"
  let undershoot_mv = 9999
  let overshoot_mv = 9999
end
print undershoot_mv overshoot_mv
.endc
.end
