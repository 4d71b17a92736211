* OLERA bias start-up

.include ../cells/bias.spice
.param vdd=3.3

* supply ramp and inputs
vin vin 0 dc {vdd} pwl(0 0 10u {vdd})
xenable vin en 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vreference reference 0 1.2
xreference reference vref 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

xbias vin 0 en vref nbias pcas ncas ready hold bias

* OTA tail, four units fed by a PMOS diode
xtail1 tail nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense feed tail 0
xfeed feed feed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* OTA gate loads
cpcas pcas 0 50f
cncas ncas 0 50f
cready ready 0 50f
chold hold 0 50f

* Start the reference in the operating point. On the ramp VIN starts at 0 V, so the hint has no effect there.
.nodeset v(xbias.ngate)=0.75 v(xbias.pgate)={vdd-1.15}

* Gear integration, since the trapezoidal rule rings on the sensed branch current.
.option method=gear

.control
set num_threads=1
save vsense#branch

* forced-live current of one unit
op
let live = vsense#branch/4
set live_ua = "$&live"
* a shell variable, since each analysis opens a plot of its own
set start_us = 999

* ramp only a bias that runs
if live < 1u
  echo bias not running at VIN = vdd, unit current $live_ua A
else
  tran 20n 25u 0 20n
  let unit = vsense#branch/4
  let reached = unit ge (0.9 * $live_ua)
  let first = vecmin(time + (1 - reached))
  if first < 25u
    let first_us = first * 1e6
    set start_us = "$&first_us"
  end
end
echo "start_us = $start_us"
.endc

.end
