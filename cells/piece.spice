* OLERA Cc piece of the 1.2 V range

.subckt piece GATE VOUT VIN VSS VREF HOLD range12 range18

* 0.5 Cc in series with 2 Rz
* The feedback factor rises from 2/3 to 1 in the 1.2 V range. With 1.5 Cc and Rz / 1.5 the
* crossover beta Gm / Cc, the zero and the heavy-load plateau beta Gm Rz stay where they are
* in the 1.8 V range. The transmission gate's resistance is part of the piece's resistor.
xr1 VOUT rz VSS sky130_fd_pr__res_high_po w=1.41 l=35.3
xc1 plate rz sky130_fd_pr__cap_mim_m3_1 w=56.6 l=56.6

* transmission gate to the pass gate
* Its PMOS well follows the plate while the gate is closed, so it has no body effect: 2.75 kOhm
* at ss, -40 C and VIN 2.4 V, 166 Ohm at typical (20/20 um). With the well on VIN the pair
* reads tens of kOhm. While open the well is on VIN, since the pass gate can rise above the
* plate's held voltage.
xmt plate range12 GATE VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmtp plate range18 GATE well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmwa well range12 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwb well range18 plate VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate held while open
* Open, the piece is 6.4 pF from VOUT to a node held near the pass gate's light-load voltage, so
* it is no part of the loop and switching it in moves the gate little. Held through 1 MOhm to
* VOUT instead, it left a 6.4 us tail in every move of the gate (8 mV at VOUT after VIN fell
* 0.9 V in 5 us); held at VIN, it kicked the gate 0.4 V toward VIN on the change to 1.2 V, and
* VOUT bottomed at 1.043 V (ss, -40 C, 0.1 mA).
xmh plate range12 held VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held voltage, one VSG below VIN
* The diode has the pass device's L and a tenth of its current density at 0.1 mA, so it sits
* 70 to 110 mV above the pass gate. The sink's gate is on VREF and gives 0.12 to 0.25 uA over
* the corners; it runs only in the 1.8 V range with the lockout released.
xmen top HOLD VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd held held top VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsw held range18 sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms sink VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw1 rz VSS 10f
cw2 plate VSS 10f
.ends piece
