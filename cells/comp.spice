* OLERA Miller compensation

.subckt comp GATE VOUT VSS

* nulling resistor Rz, 4.9 kOhm at typical
* The zero 1/(2 pi Cc (Rz - 1/gm_pass)) sits near 2 MHz, above the light-load output pole of
* 1.3 to 1.6 MHz. Above the zero the heavy-load loop gain flattens at beta Gm Rz, about
* -5 dB, so Rz is kept small enough that the OTA's own excess phase near 15 MHz still leaves
* 12 dB of gain margin at 5 mA.
xr1 GATE rz VSS sky130_fd_pr__res_high_po w=1.41 l=20.2

* Miller capacitor Cc, 17.7 pF
* beta Gm / (2 pi Cc) = 0.67 x 180 uS / 17.7 pF puts the crossover near 1 MHz at typical,
* about 0.7 times the light-load output pole at 125 C. The OTA's 24 uA slews the gate at
* 1.3 V/us through it, enough for the 1 us load edges. Bottom plate on VOUT, where its
* substrate capacitance joins the load.
xc1 rz VOUT sky130_fd_pr__cap_mim_m3_1 w=94 l=94

* estimated wire loads
cw1 rz VSS 10f
.ends comp
