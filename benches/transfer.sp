gotempsense transfer, -40 to 125 C, at the corner's supply and at both ends of the range
.include ../ip/gotempsense.spice

* supply and enable through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* the transfer's errors are fractions of a kelvin: tight tolerances
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep at the corner's supply
* Probe top-cell nets only, since the extracted blocks renumber their devices.
dc temp -40 125 5
let va = v(xdut.va)
let vb = v(xdut.vb)
let vg = v(xdut.vg)
wrdata transfer.dat v(vout) va vb vg

* sweep at 1.62 V, EN held at the supply
alter vsupply dc = 1.62
alter venable dc = 1.62
dc temp -40 125 5
wrdata supply_low.dat v(vout)

* sweep at 1.98 V
alter vsupply dc = 1.98
alter venable dc = 1.98
dc temp -40 125 5
wrdata supply_high.dat v(vout)
.endc
.end
