* supply and enable through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* whole circuit, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* the agreement is a fraction of a kelvin: tight tolerances
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep the whole circuit, top-cell nets only
dc temp -40 125 $temp_step
let va = v(xdut.va)
let vb = v(xdut.vb)
let vg = v(xdut.vg)
wrdata transfer.dat v(vout) va vb vg
.endc
