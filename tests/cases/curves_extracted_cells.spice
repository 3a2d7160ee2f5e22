* The cells of bench transfer
* ptat_core, extracted by Magic
.subckt ptat_core VDD VSS VG VA VB
Cw0 VA VB 1.84716e-15
.ends ptat_core

* ptat_amp, extracted by Magic
.subckt ptat_amp VDD VSS EN VA VB VG
Cw0 EN VA 5.71e-18
.ends ptat_amp
