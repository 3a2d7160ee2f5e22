gotempsense output noise, 10 Hz to 10 kHz
.include ../ip/gotempsense.spice

* supply and enable through their source impedance
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* the transfer's errors are fractions of a kelvin: tight tolerances
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* slope from the bench's own sweep
dc temp -40 125 5
wrdata noise_transfer.dat v(vout)

* integrated noise
* Print the total alone, since the extracted blocks renumber their devices. The devices
* bench gives the shares on the schematic.
noise v(vout) vsupply dec 20 10 10k 1
setplot noise2
print onoise_total > noise_totals.txt
.endc
.end
