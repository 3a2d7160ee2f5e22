offset read-back, 1.00 mV in series with the amplifier's VB input
.include ../../ip/ptat_core.spice
.include ../../ip/ptat_amp.spice
.include ../../ip/ptat_startup.spice
.include ../../ip/ptat_output.spice

vsupply vdd 0 1.8
venable en 0 1.8

* reference loop, no source
xcore0 vdd 0 vg0 va0 vb0 ptat_core
xamp0 vdd 0 enable0 disable0 va0 vb0 vg0 ptat_amp
xstart0 vdd 0 en vg0 enable0 disable0 ptat_startup
xout0 vdd 0 vg0 vout0 disable0 ptat_output

* +1.00 mV between VB and the amplifier
xcore1 vdd 0 vg1 va1 vb1 ptat_core
xamp1 vdd 0 enable1 disable1 va1 vbin1 vg1 ptat_amp
xstart1 vdd 0 en vg1 enable1 disable1 ptat_startup
xout1 vdd 0 vg1 vout1 disable1 ptat_output
vpositive vbin1 vb1 1.00m

* -1.00 mV
xcore2 vdd 0 vg2 va2 vb2 ptat_core
xamp2 vdd 0 enable2 disable2 va2 vbin2 vg2 ptat_amp
xstart2 vdd 0 en vg2 enable2 disable2 ptat_startup
xout2 vdd 0 vg2 vout2 disable2 ptat_output
vnegative vbin2 vb2 -1.00m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp 17 37 5
wrdata offset_source.dat v(va0) v(vb0) v(va1) v(vb1) v(va2) v(vb2)
.endc
.end
