gotempsense start-up, re-enable, long-disabled start, power cycles and loop step

* first copy: supply and enable ramp together, EN low 80 to 130 us, 50 nA into VB from 200 to
* 300 us, then the supply falls to 0 V in 1 us at 400 us, stays there 20 us and ramps up again in
* 10 us with EN tied to it
vsupply supply 0 pwl(0 0 10u {vdd} 400u {vdd} 401u 0 421u 0 431u {vdd})
rsupply supply vdd 10
venable enable_source 0 pwl(0 0 10u {vdd} 80u {vdd} 80.1u 0 130u 0 130.1u {vdd} 400u {vdd} 401u 0 421u 0 431u {vdd})
renable enable_source en 1k
xcore vdd 0 vg va vb ptat_core
xamp vdd 0 enable disable va vb vg ptat_amp
xstart vdd 0 en vg enable disable ptat_startup
xout vdd 0 vg vout disable ptat_output
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
istep 0 vb pwl(0 0 200u 0 200.1u 50n 300u 50n 300.1u 0)

* second copy: supply up and EN low since long before, EN rises at 20 us
vsupply2 supply2 0 {vdd}
rsupply2 supply2 vdd2 10
venable2 enable_source2 0 pwl(0 0 20u 0 20.1u {vdd})
renable2 enable_source2 en2 1k
xcore2 vdd2 0 vg2 va2 vb2 ptat_core
xamp2 vdd2 0 enable2 disable2 va2 vb2 vg2 ptat_amp
xstart2 vdd2 0 en2 vg2 enable2 disable2 ptat_startup
xout2 vdd2 0 vg2 vout2 disable2 ptat_output
xload2 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* third copy: EN tied to the supply, which ramps up, runs 400 us, falls to 0 V in 1 us, stays there
* 200 us and ramps up again in 10 us
vsupply3 supply3 0 pwl(0 0 10u {vdd} 400u {vdd} 401u 0 601u 0 611u {vdd})
rsupply3 supply3 vdd3 10
renable3 supply3 en3 1k
xcore3 vdd3 0 vg3 va3 vb3 ptat_core
xamp3 vdd3 0 enable3 disable3 va3 vb3 vg3 ptat_amp
xstart3 vdd3 0 en3 vg3 enable3 disable3 ptat_startup
xout3 vdd3 0 vg3 vout3 disable3 ptat_output
xload3 vout3 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(vout) v(vg) v(vout2) v(vout3)

* the operating point at 0 s is the long-off state of the second copy
tran 20n 731u 0 20n
wrdata startup.dat v(vout) v(vg) v(vout2) v(vout3)
.endc
.end
