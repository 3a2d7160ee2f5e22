gotempsense supply current, enabled then disabled
.include ../ip/gotempsense.spice

* supply and enable ramp together, EN falls at 100 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
venable enable 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
set num_threads=1
tran 50n 300u 0 50n
let idd_ua = -i(vsupply) * 1e6
let idd_na = -i(vsupply) * 1e9
meas tran idd avg idd_ua from=90u to=100u
meas tran idd_off avg idd_na from=290u to=300u
meas tran vout_on avg v(vout) from=90u to=100u
.endc
.end
