gotempsense EN held between the rails, from the long-disabled state
.include ../ip/gotempsense.spice

.param enable_fraction = 0.5

* EN low since long before, then held at a share of the supply from 5 us
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable enable 0 pwl(0 0 5u 0 6u {enable_fraction * vdd})
renable enable en 1k
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* running copy on its own supply, for the current of the enabled state
vsupplyon supplyon 0 {vdd}
rsupplyon supplyon vddon 10
renableon supplyon enon 1k
xrunning vddon 0 enon vouton gotempsense
xloadon vouton 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 20n 150u 0 20n
let idd = -i(vsupply)
let idd_running = -i(vsupplyon)
wrdata enable.dat v(vout) idd idd_running v(vouton)
.endc
.end
