gotempsense supply ripple, shift of the mean of VOUT
.include ../ip/gotempsense.spice

.param ripple_frequency = 1e6
.param ripple_amplitude = 0.05
.csparam ripple_period = {1 / ripple_frequency}

* quiet for 10 us, then a sine on the supply source behind its 10 Ohm
vsupply supply 0 dc {vdd} sin({vdd} {ripple_amplitude} {ripple_frequency} 10u 0)
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* at least 50 points a ripple period, from the DC operating point
let step = ripple_period / 50
if step > 100e-9
  let step = 100e-9
end
tran $&step 130u 0 $&step
wrdata ripple.dat v(vout) v(vdd)
.endc
.end
