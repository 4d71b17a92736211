* OLERA soft-start

.subckt softstart VREF REFSS VSS hold

* Rss, 100 kOhm in four segments
* tau = (Rss + 10 kOhm source) Css = 2.2 us, so VOUT settles within 2 % about 8.6 us after ready.
xr1 VREF r1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.65
xr4 r3 REFSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.65

* Css, 20 pF
* kT/C of 20 pF is 14 uV, 21 uV at VOUT.
xc1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reset switch
* Holds Css at zero while hold is high. Off in regulation, so its noise never reaches REFSS.
xm1 REFSS hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends softstart
