* OLERA capless LDO

.include bias.spice
.include softstart.spice
.include ota.spice
.include edge.spice
.include core.spice
.include pass.spice
.include comp.spice
.include piece.spice
.include divider.spice
.include discharge.spice
.include select.spice
.include pulldown.spice
.include limit.spice

.subckt olera VIN VSS EN VREF VOUT SEL
xcore VIN VSS EN VREF VFB GATE HOLD core
xpass VIN GATE VOUT pass
xcomp GATE VOUT VSS comp
xpiece GATE VOUT VIN VSS VREF HOLD range12 range18 piece
xdiv VOUT VFB VSS range12 range18 divider
xdis VOUT HOLD VSS discharge
xsel VIN VSS SEL range12 range18 select
xpull VIN VSS VREF VOUT HOLD range12 pulldown
xlim VIN VSS GATE GATE VOUT VREF HOLD limit

* estimated wire loads
cw1 GATE VSS 10f
cw2 VFB VSS 10f
.ends olera
