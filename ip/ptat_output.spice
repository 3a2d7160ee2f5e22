* ptat_output

.subckt ptat_output VDD VSS VG VOUT

* MP3, same unit and degeneration as MP1 and MP2
XMP3 VOUT VG S3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRS3A VDD R3A VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XRS3B R3A R3B VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XRS3C R3B R3C VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XRS3D R3C S3 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5

* R_out, fifty units of the R1 segment
XROUT1 VOUT RO1 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT2 RO1 RO2 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT3 RO2 RO3 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT4 RO3 RO4 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT5 RO4 RO5 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT6 RO5 RO6 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT7 RO6 RO7 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT8 RO7 RO8 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT9 RO8 RO9 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT10 RO9 RO10 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT11 RO10 RO11 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT12 RO11 RO12 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT13 RO12 RO13 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT14 RO13 RO14 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT15 RO14 RO15 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT16 RO15 RO16 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT17 RO16 RO17 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT18 RO17 RO18 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT19 RO18 RO19 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT20 RO19 RO20 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT21 RO20 RO21 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT22 RO21 RO22 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT23 RO22 RO23 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT24 RO23 RO24 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT25 RO24 RO25 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT26 RO25 RO26 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT27 RO26 RO27 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT28 RO27 RO28 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT29 RO28 RO29 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT30 RO29 RO30 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT31 RO30 RO31 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT32 RO31 RO32 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT33 RO32 RO33 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT34 RO33 RO34 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT35 RO34 RO35 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT36 RO35 RO36 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT37 RO36 RO37 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT38 RO37 RO38 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT39 RO38 RO39 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT40 RO39 RO40 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT41 RO40 RO41 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT42 RO41 RO42 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT43 RO42 RO43 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT44 RO43 RO44 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT45 RO44 RO45 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT46 RO45 RO46 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT47 RO46 RO47 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT48 RO47 RO48 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT49 RO48 RO49 VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XROUT50 RO49 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
.ends ptat_output
