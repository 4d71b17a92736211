* OLERA Miller compensation

.subckt comp GATE VOUT VSS

* nulling resistor Rz, 4.42 kOhm at typical
* The zero sits above the light-load output pole. Above it the heavy-load loop gain flattens
* at beta Gm Rz, so Rz is kept small enough that the OTA's own excess phase still leaves
* 13 dB of gain margin at 5 mA.
xr1 GATE rz VSS sky130_fd_pr__res_high_po w=1.41 l=18

* Miller capacitor Cc, 12.86 pF at typical
* Sets the crossover near 1.2 MHz at typical and 0.1 mA. A larger Cc kept the crossover
* lower and cost load-step margin at 125 C. Bottom plate on VOUT, where its substrate
* capacitance joins the load.
xc1 rz VOUT sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* estimated wire loads
cw1 rz VSS 10f
.ends comp
