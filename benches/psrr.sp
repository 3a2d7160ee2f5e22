gotempsense supply rejection, VOUT against VDD
.include ../ip/gotempsense.spice

* ac on the supply source, behind its 10 Ohm
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

ac dec 40 10 10meg
wrdata psrr.dat v(vout) v(vdd)
.endc
.end
