* OLERA OTA open-loop testbench, schematic of bias and ota
* Device values are read with @m, so this bench runs on the schematic only.
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/pass.spice
.include ../cells/comp.spice
.include ../cells/divider.spice
.param vdd=3.3
.param iload=100u

vin vin 0 {vdd}
ren vin en 10k
vref vrefsrc 0 1.2
rref vrefsrc vref 10k

* REFSS on VREF, where the soft-start leaves it in regulation; the dip detector compares the
* supply tap with it
xbias vin 0 en vref vref nbias pcas ncas ready hold pgate bias
xota vin 0 inp inn out nbias pcas ncas ready ota

* inputs, driven from sources so that the Gm corner is the OTA's own
vinn inn 0 dc 1.2 ac 0.5 180
vinp inp fb dc 0 ac 0.5

* next stage: pass gate, Miller branch, divider and load
xpass vin out vout pass
xcomp out vout 0 comp
xdiv vout vfb 0 0 vin divider
cwg out 0 10f
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
bload vout 0 i = {iload}*tanh(max(v(vout),0)/0.2)

* DC servo through the divider, frozen after the first operating point
rservo vfb fb 1
vfreeze frozen 0 dc 0
rfreeze fb frozen 1e15

* output hold, open until the servo is frozen
vhold held 0 dc 0 ac 0
rhold out held 1e15

.control
set num_threads=1
* Where the operating-point ladder fails, settle from a 60 us power-up, since the default 10 us
* leaves the soft-start's 3.7 us node unsettled. The supplies start at full value: ramped, as
* in the transient benches, the small-signal analyses after the fallback read no loop gain and
* no OTA current at slow, -40 C.
optran 1 1 1 100n 60u 0
echo "OTA schematic bench: every figure below is from the schematic of bias and ota"
save v(vin) v(out) v(vout) v(inp) v(fb) v(xota.tail) v(xota.s6) v(xota.d2) i(vhold)
+ @m.xota.xm6c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xm8c.msky130_fd_pr__nfet_g5v0d10v5[id]

* set failing values, replaced only by figures that were measured
set tail_current_ua = 0
set tail_margin_v = -1
set b_source_side = 0
set b_sink_side = 0
set b_factor = 0
set gm_pair_us = 0
set cgg_pair_pf = 0
set gm_us = 0
set gm_corner_mhz = 0
set rout_source_mohm = 0
set rout_sink_mohm = 0
set rout_mohm = 0
set rout_textbook_mohm = 0
set gain_db = 0
set iout_source_ua = 0
set iout_sink_ua = 0
set pmirror_mhz = 0
set nmirror_mhz = 0
set gm_pass_ms = 0
set gds_pass_us = 0
set cgg_pass_pf = 0

* find the regulating point, where the servo sets the gate for iload
op
let vout_dc = v(vout)
let gate_v = v(out)
let inp_v = v(inp)
let fb_v = v(fb)
let settled = abs(vout_dc - 1.8) le 0.036
set settled = "$&settled"
print vout_dc gate_v inp_v
if $settled eq 0
  echo "servo did not bring VOUT within 36 mV of 1.8 V"
end

* read tail, mirrors and pass device there
* A failed let keeps the value before it, so each one starts from a failing value.
let tail_ua = 0
let tail_margin = -1
let b_source = 0
let b_sink = 0
let gm_pair = 0
let cgg_pair = 0
let pmirror = 0
let nmirror = 0
let gm_p = 0
let gds_p = 0
let cgg_pass = 0
let rbook = 0
let tail_ua = 1e6*@m.xota.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
let tail_vds = v(xota.tail)
let tail_vdsat = @m.xota.xm0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let tail_margin = tail_vds - tail_vdsat
let b_source = @m.xota.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xota.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
let b_sink = @m.xota.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]/@m.xota.xm3.msky130_fd_pr__pfet_g5v0d10v5[id]
let b_mean = (b_source + b_sink)/2
let mirror_vsd = v(vin) - v(xota.s6)
let diode_vsd = v(vin) - v(xota.d2)
let gm_pair = 1e6*@m.xota.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cgg_pair = 1e12*@m.xota.xm2.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgg_p = @m.xota.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xota.xm6.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cgg_n = @m.xota.xm7.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xota.xm8.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let pmirror = @m.xota.xm4.msky130_fd_pr__pfet_g5v0d10v5[gm]/(2*pi*cgg_p)/1e6
let nmirror = @m.xota.xm7.msky130_fd_pr__nfet_g5v0d10v5[gm]/(2*pi*cgg_n)/1e6
let gm_p = 1e3*@m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_p = 1e6*@m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_pass = 1e12*@m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgg]
print tail_vds tail_vdsat mirror_vsd diode_vsd

* compare gm ro ro of each cascode with the same sum that keeps the body effect
let ro6 = 1/@m.xota.xm6.msky130_fd_pr__pfet_g5v0d10v5[gds]
let ro6c = 1/@m.xota.xm6c.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm6c = @m.xota.xm6c.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmb6c = @m.xota.xm6c.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let ro8 = 1/@m.xota.xm8.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ro8c = 1/@m.xota.xm8c.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm8c = @m.xota.xm8c.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb8c = @m.xota.xm8c.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let book_source_mohm = 1e-6*gm6c*ro6c*ro6
let book_sink_mohm = 1e-6*gm8c*ro8c*ro8
let body_source_mohm = 1e-6*(ro6c + ro6 + (gm6c + gmb6c)*ro6c*ro6)
let body_sink_mohm = 1e-6*(ro8c + ro8 + (gm8c + gmb8c)*ro8c*ro8)
let rbook = book_source_mohm*book_sink_mohm/(book_source_mohm + book_sink_mohm)
print book_source_mohm book_sink_mohm body_source_mohm body_sink_mohm

if $settled
  set tail_current_ua = "$&tail_ua"
  set tail_margin_v = "$&tail_margin"
  set b_source_side = "$&b_source"
  set b_sink_side = "$&b_sink"
  set b_factor = "$&b_mean"
  set gm_pair_us = "$&gm_pair"
  set cgg_pair_pf = "$&cgg_pair"
  set pmirror_mhz = "$&pmirror"
  set nmirror_mhz = "$&nmirror"
  set gm_pass_ms = "$&gm_p"
  set gds_pass_us = "$&gds_p"
  set cgg_pass_pf = "$&cgg_pass"
  set rout_textbook_mohm = "$&rbook"
end

* freeze the inputs and hold the output where the servo left them
alter vfreeze dc = $&op1.fb_v
alter rfreeze = 1m
alter rservo = 1e15
alter vhold dc = $&op1.gate_v
alter rhold = 1m
op
let iout_rest_na = 1e9*i(vhold)
print iout_rest_na

* sweep the held output 40 mV for the resistance of each side
let vlo = op1.gate_v - 0.02
let vhi = op1.gate_v + 0.02
dc vhold $&vlo $&vhi 0.01
let rsource = 0
let rsink = 0
let rtotal = 0
let isource = @m.xota.xm6c.msky130_fd_pr__pfet_g5v0d10v5[id]
let isink = @m.xota.xm8c.msky130_fd_pr__nfet_g5v0d10v5[id]
let iheld = i(vhold)
let last = length(iheld) - 1
let rsource = 1e-6*0.04/abs(isource[last] - isource[0])
let rsink = 1e-6*0.04/abs(isink[last] - isink[0])
let rtotal = 1e-6*0.04/abs(iheld[last] - iheld[0])
if $settled
  set rout_source_mohm = "$&rsource"
  set rout_sink_mohm = "$&rsink"
  set rout_mohm = "$&rtotal"
end

* measure Gm against frequency into the held output
ac dec 50 1 1g
let gm_low_us = 0
let gm_corner = 0
let dc_gain = 0
let gm_mag = abs(i(vhold))
let gm_low = gm_mag[0]
let gm_target = gm_low/sqrt(2)
meas ac gm_corner_hz when gm_mag=gm_target fall=1
let gm_low_us = 1e6*gm_low
let gm_corner = gm_corner_hz/1e6
let dc_gain = 20*log10(max(gm_low*1e6*$rout_mohm, 1e-6))
if $settled
  set gm_us = "$&gm_low_us"
  set gm_corner_mhz = "$&gm_corner"
  set gain_db = "$&dc_gain"
end

* drive the inputs 0.3 V apart each way for the largest output current
dc vinp -0.3 0.3 0.01
let imax = 0
let imin = 0
let iswing = i(vhold)
let imax = 1e6*vecmax(iswing)
let imin = -1e6*vecmin(iswing)
if $settled
  set iout_source_ua = "$&imax"
  set iout_sink_ua = "$&imin"
end

echo "tail_current_ua = $tail_current_ua"
echo "tail_margin_v = $tail_margin_v"
echo "b_source_side = $b_source_side"
echo "b_sink_side = $b_sink_side"
echo "b_factor = $b_factor"
echo "gm_pair_us = $gm_pair_us"
echo "cgg_pair_pf = $cgg_pair_pf"
echo "gm_us = $gm_us"
echo "gm_corner_mhz = $gm_corner_mhz"
echo "rout_source_mohm = $rout_source_mohm"
echo "rout_sink_mohm = $rout_sink_mohm"
echo "rout_mohm = $rout_mohm"
echo "rout_textbook_mohm = $rout_textbook_mohm"
echo "gain_db = $gain_db"
echo "iout_source_ua = $iout_source_ua"
echo "iout_sink_ua = $iout_sink_ua"
echo "pmirror_mhz = $pmirror_mhz"
echo "nmirror_mhz = $nmirror_mhz"
echo "gm_pass_ms = $gm_pass_ms"
echo "gds_pass_us = $gds_pass_us"
echo "cgg_pass_pf = $cgg_pass_pf"
.endc

.end
