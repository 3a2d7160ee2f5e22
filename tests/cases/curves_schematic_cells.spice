* The cells of bench transfer
* ptat_core
.subckt ptat_core VDD VSS VG VA VB
.ends ptat_core

* ptat_amp
.subckt ptat_amp VDD VSS EN VA VB VG
.ends ptat_amp
