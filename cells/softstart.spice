* OLERA soft-start

.subckt softstart VREF REFSS VSS hold

* series switch
* Opens Rss from VREF while hold is high, so the reset draws nothing from the VREF pin and the
* undervoltage comparator sees the same reference both ways. The PMOS sits in its own well tied
* to VREF to avoid body effect, but at ss and -40 C its VSG of 1.2 V is barely above threshold,
* so it is wide: at W = 40 um the core's start-up took 12.7 us at slow, -40 C.
xm2 top hold VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

* Rss, 25 kOhm
* tau = (Rss + 10 kOhm source + switch) Css, near 1 us. The core must draw its live current
* within 12 us of a 10 us ramp to 2.4 V, and the OTA's tail waits for REFSS, which leaves
* about 4 us after ready at slow. Strings of 50, 75 and 100 kOhm missed that (12.5 to 13.0 us).
xr1 top REFSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.65

* Css, 20 pF
* kT/C of 20 pF is 14 uV, 21 uV at VOUT.
xc1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reset switch
* Holds Css at zero while hold is high. Off in regulation, so its noise never reaches REFSS.
xm1 REFSS hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends softstart
