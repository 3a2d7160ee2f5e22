* ptat_amp

.subckt ptat_amp VDD VSS EN VA VB VG

* bias leg
* Quarter copy of the core mirror unit (430/6 on 28.7 kOhm), so the bias follows the
* PTAT current over corners and temperature. Resize it with the mirrors.
* gm/ID 17 at L 6, tt: 0.012 uA/um, 1.25 uA at 27 C
XBIASP BIAS VG BIASSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=107.5 l=6 ad=31.17 as=31.17 pd=215.58 ps=215.58
XRBIAS1 VDD BIASTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS2 BIASTAP1 BIASTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS3 BIASTAP2 BIASTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS4 BIASTAP3 BIASTAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS5 BIASTAP4 BIASTAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS6 BIASTAP5 BIASTAP6 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS7 BIASTAP6 BIASTAP7 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS8 BIASTAP7 BIASTAP8 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS9 BIASTAP8 BIASTAP9 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS10 BIASTAP9 BIASTAP10 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS11 BIASTAP10 BIASTAP11 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS12 BIASTAP11 BIASTAP12 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS13 BIASTAP12 BIASTAP13 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS14 BIASTAP13 BIASTAP14 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS15 BIASTAP14 BIASTAP15 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRBIAS16 BIASTAP15 BIASSOURCE VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
* gm/ID 16 at L 8, tt: 0.16 uA/um
XBIASN1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIASN2 VBP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 13 at L 4, tt: 0.06 uA/um, low overdrive for the tail at ss
XVBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias filter
* The bias leg follows VG, so an unfiltered VBP makes the second-stage load follow VG
* as well, a diode-like load that leaves the second stage little gain at crossover
* (46 degrees at ff, 125 C without the filter). A slower filter gains a few degrees
* but stretches start-up and the slow tail of the step response.
* 1 MOhm with 0.8 pF here and the gates it drives: corner near 60 kHz
XRFILTER1 VBP FILTERTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER2 FILTERTAP1 FILTERTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER3 FILTERTAP2 FILTERTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER4 FILTERTAP3 FILTERTAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER5 FILTERTAP4 FILTERTAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER6 FILTERTAP5 FILTERTAP6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER7 FILTERTAP6 FILTERTAP7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER8 FILTERTAP7 FILTERTAP8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER9 FILTERTAP8 FILTERTAP9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFILTER10 FILTERTAP9 VBPFILTER VSS sky130_fd_pr__res_high_po w=0.35 l=100
XFILTERCAP VSS VBPFILTER VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
* One resistor unit under the tail makes the tail current grow slower than the
* second-stage load as VG falls, which keeps the amplifier output conductance positive
* at DC. Without it the sign rests on a balance of small terms; where it turns, the
* loop gain is negative below a few Hz and the loop bench rejects it.
* gm/ID 13 at L 4, tt: 0.057 uA/um, 2.3 uA
XTAIL TAIL VBPFILTER TAILSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRTAIL TAILSOURCE VDD VSS sky130_fd_pr__res_high_po w=0.69 l=6.5

* input pair, each well on TAIL
* gm/ID 20 at L 4 to 8, tt: 0.002 uA/um; 3840 um2 each, 0.25 mV offset sigma by estimate
* (0.36 mV over the 30 sign-off samples)
XINA DIODE VA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=640 l=6 ad=185.6 as=185.6 pd=1280.6 ps=1280.6
XINB STAGE1 VB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=640 l=6 ad=185.6 as=185.6 pd=1280.6 ps=1280.6

* load mirror
* gm/ID 22 at L 16, tt: 0.013 uA/um (runs at 0.007); VGS 0.43 V at ff, 125 C
XLOADA DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
XLOADB STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* second stage
* XDRIVE runs at 0.8 of the load current per square: at L 4 it needs the lower
* density to sit at the load VGS, which keeps the systematic offset below 0.1 mV.
* gm/ID 22 at L 4, tt: 0.058 uA/um (runs at 0.023), 5 uA
XDRIVE VG STAGE1 FOOT VSS sky130_fd_pr__nfet_01v8 w=226 l=4 ad=65.54 as=65.54 pd=452.58 ps=452.58
* four times XVBP
XSOURCE VG VBPFILTER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Miller capacitor and nulling resistor
* 116 kOhm puts the zero near the VG pole; shorted, the margin falls below 55 degrees
XRNULL1 NULLSTART NULLTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL2 NULLTAP1 NULLTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL3 NULLTAP2 NULLTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL4 NULLTAP3 MILLER VSS sky130_fd_pr__res_high_po w=0.35 l=28
XMILLER MILLER VG sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5

* power-down
* XPRESET holds MILLER at VDD while EN is low, so Cc rests near the charge it carries
* when running. Without it Cc rests at the full supply and the first stage needs
* 50 us at ss to recharge it after EN rises.
XENABLEP VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRESET MILLER EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XNULLSWITCH opens the preset's path into STAGE1 while EN is low. Without it 8 uA flows
* through Rz and the output device's drain junction into the floating tail well.
* switch, a few hundred Ohm in series with Rz when on
XNULLSWITCH STAGE1 EN NULLSTART VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENABLEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load, estimate
CWIRETAIL TAIL VSS 150f
CWIREDIODE DIODE VSS 80f
CWIRESTAGE1 STAGE1 VSS 60f
CWIREMILLER MILLER VSS 30f
CWIREVBP VBP VSS 30f
CWIREVBPFILTER VBPFILTER VSS 40f
CWIREBIAS BIAS VSS 20f
CWIREFOOT FOOT VSS 20f
.ends ptat_amp
