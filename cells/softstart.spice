* OLERA soft-start

.subckt softstart VREF REFSS VSS hold

* series switch
* Opens Rss from VREF while hold is high, so the reset draws nothing from the VREF pin and the
* undervoltage comparator sees the same reference both ways. A PMOS in its own well tied to VREF
* has no body effect; W = 20 um is about 11 kOhm at ss, -40 C (VSG 1.2 V, VSD 0.1 V).
xm2 top hold VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Rss, 100 kOhm in four segments
* tau = (Rss + 10 kOhm source) Css = 2.2 us, so VOUT settles within 2 % about 8.6 us after ready.
xr1 top r1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr4 r3 REFSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.65

* Css, 20 pF
* kT/C of 20 pF is 14 uV, 21 uV at VOUT.
xc1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reset switch
* Holds Css at zero while hold is high. Off in regulation, so its noise never reaches REFSS.
xm1 REFSS hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 r1 VSS 10f
cw2 r2 VSS 10f
cw3 r3 VSS 10f
cw4 REFSS VSS 10f
.ends softstart
