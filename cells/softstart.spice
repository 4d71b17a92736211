* OLERA soft-start

.subckt softstart VREF REFSS VSS hold

* series switch
* Opens Rss from VREF while hold is high, so the reset draws nothing from the VREF pin and the
* undervoltage comparator sees the same reference both ways. The PMOS sits in its own well tied
* to VREF to avoid body effect at ss and -40 C, where its VSG is only 1.2 V. With four Rss
* segments, W = 20 um made en_rise settle at slow in 13.4 us against 12.4 us at W = 40 um; with
* three segments and W = 40 um it settles in 10.2 us.
xm2 top hold VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* Rss, 75 kOhm in three segments
* tau = (Rss + 10 kOhm source + switch) Css. Three segments rather than four, because with
* VREF rising in the same 10 us as VIN the fourth one made startup settle in 20.8 us at slow;
* it now settles in 18.7 us there and in 15.4 us with VREF held.
xr1 top r1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr3 r2 REFSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.65

* Css, 20 pF
* kT/C of 20 pF is 14 uV, 21 uV at VOUT.
xc1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reset switch
* Holds Css at zero while hold is high. Off in regulation, so its noise never reaches REFSS.
xm1 REFSS hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends softstart
