gotempsense EN ramped over 1 ms, up and down
.include ../ip/gotempsense.spice

* EN low since long before, up from 0.1 ms to 1.1 ms, down from 1.3 ms to 2.3 ms
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable enable 0 pwl(0 0 0.1m 0 1.1m {vdd} 1.3m {vdd} 2.3m 0)
renable enable en 1k
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 100n 2.4m 0 200n
wrdata enable_ramp.dat v(vout) v(en) v(vdd) v(xdut.enable)
.endc
.end
