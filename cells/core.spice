* OLERA core: bias, soft-start and error amplifier

.subckt core VIN VSS EN VREF VFB GATE HOLD
xbias VIN VSS EN VREF REFSS nbias pcas ncas ready HOLD pgate bias
xss VIN VSS VREF REFSS nbias ready HOLD softstart
xota VIN VSS VFB REFSS GATE nbias pcas ncas ready ota
xedge VIN VSS GATE nbias pcas ncas pgate edge
.ends core
