* ptat_startup

.subckt ptat_startup VDD VSS EN VG ENABLE

* enable buffer
XENBUFP ENABLE_N EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENBUFN ENABLE_N EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENINVP ENABLE ENABLE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENINVN ENABLE ENABLE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the mirrors
* Sized against MP1 (430/4.5 on 28.7 kOhm): SENSE rises once the core carries 0.18
* to 0.36 of its running current over corners. Resize it with the mirrors.
* gm/ID 16 at L 1, tt 27 C: 0.064 uA/um at the 255 nA trip current
XMSENSE SENSE VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* weak sink, switched by EN
* The switch sits above the stack so that the stack rests discharged while EN is
* low; SENSE then falls within a few hundred ns of EN rising.
* Keep W at 0.6 um: the nfet_01v8 bin for W 0.42 to 0.55 um at L 8 to 20 um
* stops ngspice at ss (Pclm < 0).
* deliberately weak, 16 x L 20 sets 125 to 505 nA over corners (255 nA at tt 27 C)
XMSWITCH SENSE ENABLE SINKTOP VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK1 SINKTOP VDD SINKTAP1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK2 SINKTAP1 VDD SINKTAP2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK3 SINKTAP2 VDD SINKTAP3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK4 SINKTAP3 VDD SINKTAP4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK5 SINKTAP4 VDD SINKTAP5 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK6 SINKTAP5 VDD SINKTAP6 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK7 SINKTAP6 VDD SINKTAP7 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK8 SINKTAP7 VDD SINKTAP8 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK9 SINKTAP8 VDD SINKTAP9 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK10 SINKTAP9 VDD SINKTAP10 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK11 SINKTAP10 VDD SINKTAP11 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK12 SINKTAP11 VDD SINKTAP12 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK13 SINKTAP12 VDD SINKTAP13 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK14 SINKTAP13 VDD SINKTAP14 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK15 SINKTAP14 VDD SINKTAP15 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK16 SINKTAP15 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SENSE held high while disabled
* switch, minimum size
XMRESET SENSE ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down on VG
* Its well sits on VG, not VDD: without body effect it still pulls VG below the
* trip point at ss, 1.62 V, -40 C, where the running VG is only 0.82 V.
* switch, wide and short to sink the amplifier's pull-up at the trip point
XMPULL PULLFOOT SENSE VG VG sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* foot switch
* XMPULL leaks about 5 uA at ff, 125 C with its gate, source and well all at VDD, so
* the foot opens its path while EN is low.
* switch, wide enough to add little to XMPULL's resistance
XMFOOT PULLFOOT ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load, estimate
CWIRESENSE SENSE VSS 20f
CWIRESINKTOP SINKTOP VSS 5f
CWIREPULLFOOT PULLFOOT VSS 10f
.ends ptat_startup
