gotempsense transfer, -40 to 125 C
.include ../ip/ptat_core.spice
.include ../ip/ptat_amp.spice
.include ../ip/ptat_startup.spice
.include ../ip/ptat_output.spice
.include ../ip/gotempsense.spice

* supply and enable through their source impedance
vsupply supply 0 {vdd}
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
dc temp -40 125 5
let va = v(xdut.va)
let vb = v(xdut.vb)
let vg = v(xdut.vg)
let idd = -i(vsupply)
wrdata transfer.dat v(vout) va vb vg idd
.endc
.end
