* OLERA output pull-down of the 1.2 V range

.subckt pulldown VIN VSS VREF VOUT HOLD range12

* enable
* The comparator runs only in the 1.2 V range and while the lockout releases; otherwise its
* tail is open and its output is held at VIN.
xmin ready HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip ready HOLD VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1 out range12 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2 out ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme1 tail range12 enable VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xme2 enable ready source VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* Its gate on VREF, so the pin sees a gate and nothing else.
xmt source VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, VOUT against VREF
xm1 diode VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 out VOUT tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror of one to four
* out falls only once VOUT's side carries four times VREF's, n UT ln 4 above VREF with the pair
* in weak inversion: about 36 mV at -40 C and 60 mV at 125 C. That must exceed the OTA's and
* this pair's offsets, or the pull-down would stay on in regulation and the pass device would
* carry its current.
xm3 diode diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 out diode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9

* driver
xmdn pull out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp pull out VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bounded pull-down
* 2.4 kOhm takes 0.75 mA from VOUT at 1.8 V, so 200 pF falls to 1.2 V in about 0.2 us, ahead of
* the pass gate's own travel toward VIN.
xmpd drop pull VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrpd VOUT drop VSS sky130_fd_pr__res_high_po w=1.41 l=10.6

* estimated wire loads
cw1 out VSS 5f
cw2 pull VSS 5f
.ends pulldown
