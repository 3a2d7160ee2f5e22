gotempsense output resistance seen by the ADC, AC current into VOUT
.include ../../ip/gotempsense.spice

* supply and enable through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* test current, 1 A so that VOUT reads the impedance in Ohm
iinject 0 vout dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* check the IP is running before reading its impedance
op
let vout_dc = v(vout)
print vout_dc

ac dec 20 10 100meg
wrdata output_impedance.dat v(vout)
.endc
.end
