gotempsense settling of the ADC's sampling capacitor on VOUT
.include ../../ip/gotempsense.spice

* sampling capacitor and its pre-charge level, changed by the control loop
* A square MIM side gives the capacitance at the kit's nominal 2 fF/um2 and 0.15 um edge
* growth, so 5 pF is the 49.85 um of the ADC load; the corner's cap model moves all three.
.param sample_pf = 5
.param sample_side = {sqrt(sample_pf * 500) - 0.15}
.param precharge_high = 0
.param precharge_gate = {vdd * (1 - precharge_high)}

* supply and enable through their source impedance
* Both are steady, so the transient starts from the operating point with the IP settled.
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable enable 0 {vdd}
renable enable en 1k

* device under test, ADC input as load
xdut vdd 0 en vout gotempsense
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* ADC supply, apart from the IP's
vadcsupply adcsupply 0 {vdd}
radcsupply adcsupply vadc 10

* pre-charge switches, released at 1 us with 100 ps edges
* Both gates start at precharge_gate, which turns on the nfet to VSS (precharge_high 0) or
* the pfet to the ADC supply (precharge_high 1), and both switches are off after the release.
vprechargelow prechargelow 0 pwl(0 {precharge_gate} 1u {precharge_gate} 1.0001u 0)
vprechargehigh prechargehigh 0 pwl(0 {precharge_gate} 1u {precharge_gate} 1.0001u {vdd})
* switches, minimum length; off for a microsecond before the sampling switch closes
xprechargelow sample prechargelow 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xprechargehigh sample prechargehigh vadc vadc sky130_fd_pr__pfet_01v8 w=2 l=0.15

* sampling clock, rising at 2 us with a 100 ps edge into the switch drivers
vclock clock 0 pwl(0 0 2u 0 2.0001u {vdd})

* switch drivers, two kit inverters, so the gates see real edges and skew
* inverters, minimum length, pfet twice the nfet
xdriverbarn phibar clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdriverbarp phibar clock vadc vadc sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrivern phi phibar 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdriverp phi phibar vadc vadc sky130_fd_pr__pfet_01v8 w=2 l=0.15

* sampling switch, a transmission gate of kit devices
* switch, minimum length; a few kOhm that share 5 pF within 10 ns, far inside VOUT's microseconds
xsamplen vout phi sample 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsamplep vout phibar sample vadc sky130_fd_pr__pfet_01v8 w=4 l=0.15

* sampling capacitor, the kit's MIM
xsample sample 0 sky130_fd_pr__cap_mim_m3_1 w={sample_side} l={sample_side}

* settling to 0.3 mV of about 1 V needs a tighter tolerance than the default
.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* each pre-charge level at each sampling capacitor, 60 us after the switch closes
foreach level 0 1
  alterparam precharge_high = $level
  foreach picofarad 1 2 5
    alterparam sample_pf = $picofarad
    reset
    tran 10n 62u 0 10n
    set record = "settling_{$picofarad}pf_{$level}.dat"
    wrdata $record v(vout) v(sample) v(phi)
  end
end
.endc
.end
