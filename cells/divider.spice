* OLERA feedback divider

.subckt divider VOUT VFB VSS

* three 60 kOhm units, one above VFB and two below
* 180 kOhm draws 10 uA at 1.8 V. Equal units keep the 2/3 ratio set by matching and not by
* absolute sheet resistance.
xr1 VOUT VFB VSS sky130_fd_pr__res_high_po w=1.41 l=257.15
xr2 VFB mid VSS sky130_fd_pr__res_high_po w=1.41 l=257.15
xr3 mid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.15

* dummies at both ends
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.15
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.15

* estimated wire loads
cw1 mid VSS 10f
.ends divider
