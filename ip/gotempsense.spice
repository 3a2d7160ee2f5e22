* gotempsense

.subckt gotempsense VDD VSS EN VOUT
XCORE VDD VSS VG VA VB ptat_core
XAMP VDD VSS ENABLE DISABLE VA VB VG ptat_amp
XSTART VDD VSS EN VG ENABLE DISABLE ptat_startup
XOUT VDD VSS VG VOUT DISABLE ptat_output
.ends gotempsense
