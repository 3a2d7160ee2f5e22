gotempsense supply step, 1.62 V to 1.98 V and back
.include ../ip/gotempsense.spice

* from the corner's supply to 1.62 V, up to 1.98 V at 60 us and down at 130 us, 1 us edges
vsupply supply 0 pwl(0 {vdd} 5u {vdd} 6u 1.62 60u 1.62 61u 1.98 130u 1.98 131u 1.62)
rsupply supply vdd 10
renable supply en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 20n 200u 0 20n
wrdata linestep.dat v(vout) v(vdd) v(xdut.vg) v(xdut.xstart.sense)
.endc
.end
