gotempsense output noise density, 1 Hz to 10 MHz
.include ../../ip/gotempsense.spice

* supply and enable through their source impedance
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* the same tolerances as the sign-off noise bench
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* output spectrum
* Leave the matrix solver at its default, since KLU breaks the noise analysis.
noise v(vout) vsupply dec 20 1 10meg
setplot noise1
wrdata noise_density.dat onoise_spectrum

* total over the specification's band, as the sign-off noise bench takes it
* Each noise analysis adds a spectrum plot and a totals plot, so this one's totals are noise4.
noise v(vout) vsupply dec 20 10 10k 1
setplot noise4
print onoise_total > noise_band.txt
.endc
.end
