gotempsense loop gain, double injection at the amplifier output

* supply and enable through their source impedance
* The supply is fed through 0.1 Ohm here, not 10 Ohm: the bias leg's current flows through the
* supply impedance back to the mirrors' sources, a second loop that double injection at VG
* cannot separate, and at 10 Ohm it swamps the reading below about 100 Hz.
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
venable enable_source 0 {vdd}
renable enable_source en 1k

* the four blocks as the top cell joins them, VG split at the amplifier output
xcore vdd 0 vg va vb ptat_core
xamp vdd 0 enable disable va vb vgamp ptat_amp
xstart vdd 0 en vg enable disable ptat_startup
xout vdd 0 vg vout disable ptat_output
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* injection: series voltage from the amplifier side to VG, shunt current into VG
vinject vg vgamp dc 0 ac 1
iinject 0 vg dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* voltage injection
ac dec 40 1 100meg
wrdata loop_voltage.dat v(vg) v(vgamp) v(va) v(vb)

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 100meg
let into_amplifier = i(vinject)
wrdata loop_current.dat into_amplifier v(vg) v(va) v(vb)
.endc
.end
