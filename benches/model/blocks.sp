* core and output mirror, both gates on one bench source
vsupply vdd 0 {vdd}
vgate vg 0 dc {vdd - 0.6} ac 1
vcore vdd core_supply 0
xcore core_supply 0 vg va vb ptat_core
voutput vdd output_supply 0
xoutput output_supply 0 vg vout 0 ptat_output
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* test currents into both emitter nodes and the output, zero while the mirrors run
itest 0 test dc 0
vsense test va 0
fsecond 0 vb vsense 1
foutput 0 vout vsense 1

* the agreement is a fraction of a kelvin: tight tolerances
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep the gate at each temperature, mirrors running
dc vgate $gate_start $gate_stop $gate_step temp -40 125 $temp_step
wrdata mirrors.dat v(va) v(vb) v(xcore.emitter2) i(vcore) i(voutput) v(vout)

* force the emitter and output currents with the mirrors held off
alter vgate dc = $gate_off
dc itest $test_start $test_stop $test_step temp -40 125 $temp_step
wrdata emitters.dat v(va) v(vb) v(xcore.emitter2) v(vout)
.endc
