* netlist rule breaks

.subckt breaks A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po w=1 l=62
xr2 A B VSS sky130_fd_pr__res_high_po w=0.7
+ l=400
xr3 A B VSS sky130_fd_pr__res_high_po w=1.41 l=87.9
xm1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 pd=8.58 ps=8.58
.ends breaks
