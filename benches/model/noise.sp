* core and output mirror at the running gate voltage
vsupply vdd 0 {vdd}
vgate vg 0 dc $gate_running ac 1
xcore vdd 0 vg va vb ptat_core
xoutput vdd 0 vg vout 0 ptat_output
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* amplifier alone for its input noise, in a servo at the running point
xamp vdd 0 vdd 0 amp_a amp_b amp_g ptat_amp
vamplifier amp_a 0 dc $common_running ac 1
bservo amp_b 0 v = $common_running - (v(amp_g) - $gate_running)

* the offset is worth 1.8 K per mV: tight tolerances
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* noise of each block at the corner's temperature
noise v(va, vb) vgate dec 10 1m 100meg
setplot previous
wrdata core_noise.dat onoise_spectrum inoise_spectrum
noise v(vout) vgate dec 10 1m 100meg
setplot previous
wrdata output_noise.dat onoise_spectrum inoise_spectrum
noise v(amp_g) vamplifier dec 10 1m 100meg
setplot previous
wrdata amplifier_noise.dat onoise_spectrum inoise_spectrum
.endc
