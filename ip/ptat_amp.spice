* ptat_amp

.subckt ptat_amp VDD VSS EN VA VB VG

* bias leg: copy of the PTAT current into VBP
XMB1 NB1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 VBP NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail and input pair, pair well tied to the common source
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM1 XD VA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=600 l=6 ad=174 as=174 pd=1200.58 ps=1200.58
XM2 X VB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=600 l=6 ad=174 as=174 pd=1200.58 ps=1200.58

* load mirror
XM3 XD XD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 X XD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58

* second stage
XM5 VG X S5 VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6 VG VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Miller capacitor with nulling resistor
XRZ1 X NZ1 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XRZ2 NZ1 NZ2 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XRZ3 NZ2 NZ3 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XRZ4 NZ3 NZ VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XCC NZ VG sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* power-down
XMEN1 VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2 S5 EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ptat_amp
