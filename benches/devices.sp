gotempsense device margins and noise shares, schematic only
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

* noise of each device, before any save narrows the output
* Keep the default matrix solver, since KLU breaks .noise.
noise v(vout) vsupply dec 20 10 10k 1
setplot noise2
print all > noise_devices.txt

* saturation margins of the amplifier and MP3 over the sweep
* The probes name schematic devices, so this bench runs on the schematic only.
save v(vout) v(xdut.vg)
save @m.xdut.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xina.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xina.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xinb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xinb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xloada.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xloada.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xloadb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xloadb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xdrive.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xdrive.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc temp -40 125 5
let vg = v(xdut.vg)
let vds_tail = @m.xdut.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_tail = @m.xdut.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_pair_a = @m.xdut.xamp.xina.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_pair_a = @m.xdut.xamp.xina.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_pair_b = @m.xdut.xamp.xinb.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_pair_b = @m.xdut.xamp.xinb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_load_a = @m.xdut.xamp.xloada.msky130_fd_pr__nfet_01v8[vds]
let vdsat_load_a = @m.xdut.xamp.xloada.msky130_fd_pr__nfet_01v8[vdsat]
let vds_load_b = @m.xdut.xamp.xloadb.msky130_fd_pr__nfet_01v8[vds]
let vdsat_load_b = @m.xdut.xamp.xloadb.msky130_fd_pr__nfet_01v8[vdsat]
let vds_drive = @m.xdut.xamp.xdrive.msky130_fd_pr__nfet_01v8[vds]
let vdsat_drive = @m.xdut.xamp.xdrive.msky130_fd_pr__nfet_01v8[vdsat]
let vds_source = @m.xdut.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_source = @m.xdut.xamp.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_mp3 = @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_mp3 = @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom.dat vg vds_tail vdsat_tail vds_pair_a vdsat_pair_a vds_pair_b vdsat_pair_b vds_load_a vdsat_load_a vds_load_b vdsat_load_b vds_drive vdsat_drive vds_source vdsat_source vds_mp3 vdsat_mp3

* MP3 again at the low end of the supply, where it has the least headroom
alter vsupply dc = 1.62
alter venable dc = 1.62
dc temp -40 125 5
let vds_mp3 = @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_mp3 = @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom_low_supply.dat vds_mp3 vdsat_mp3
.endc
.end
