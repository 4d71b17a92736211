* OLERA capless LDO

.include bias.spice
.include softstart.spice
.include ota.spice
.include edge.spice
.include core.spice
.include pass.spice
.include comp.spice
.include divider.spice
.include discharge.spice

.subckt olera VIN VSS EN VREF VOUT
xcore VIN VSS EN VREF VFB GATE HOLD core
xpass VIN GATE VOUT pass
xcomp GATE VOUT VSS comp
xdiv VOUT VFB VSS divider
xdis VOUT HOLD VSS discharge

* estimated wire loads
cw1 GATE VSS 10f
cw2 VFB VSS 10f
.ends olera
