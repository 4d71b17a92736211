* OLERA Miller compensation

.subckt comp GATE VOUT VSS

* nulling resistor Rz, 4.42 kOhm at typical
* The zero 1/(2 pi Cc (Rz - 1/gm_pass)) sits near 3.2 MHz, above the light-load output pole
* of 1.0 to 1.6 MHz. Above the zero the heavy-load loop gain flattens at beta Gm Rz, about
* -5.8 dB, so Rz is kept small enough that the OTA's own excess phase still leaves 13 dB of
* gain margin at 5 mA.
xr1 GATE rz VSS sky130_fd_pr__res_high_po w=1.41 l=18

* Miller capacitor Cc, 12.86 pF at typical
* The crossover is 1.16 MHz at typical and 0.1 mA, below the light-load output pole. A larger
* Cc (17.7 pF) kept the crossover near 0.9 MHz and left the load step with 14 mV of margin
* at 125 C. Bottom plate on VOUT, where its substrate capacitance joins the load.
xc1 rz VOUT sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* estimated wire loads
cw1 rz VSS 10f
.ends comp
