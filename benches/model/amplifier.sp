* amplifier in a bench servo that holds its output at the running gate voltage
* The servo sets VB from VG with unity gain, so the input offset VA - VB at the target
* equals V(amp_g) - V(amp_target) to within one part in the amplifier's gain.
vsupply vdd 0 {vdd}
xamp vdd 0 vdd 0 amp_a amp_b amp_g ptat_amp
bcommon amp_a 0 v = pwl(temper, $common_table)
btarget amp_target 0 v = pwl(temper, $gate_table)
bservo amp_b 0 v = v(amp_a) - (v(amp_g) - v(amp_target))

* the offset is worth 1.8 K per mV: tight tolerances
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* offset against temperature
dc temp -40 125 $temp_step
wrdata amplifier.dat v(amp_a) v(amp_b) v(amp_g) v(amp_target)
.endc
