* ptat_startup

.subckt ptat_startup VDD VSS EN VG

* sense: replica of the mirror against a weak sink
XMS1 S VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2A S EN NS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2B NS1 EN NS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2C NS2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS5 S EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull VG down while S is low
XMS3 VSS S VG VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ptat_startup
