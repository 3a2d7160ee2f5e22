* ptat_amp

.subckt ptat_amp VDD VSS ENABLE VA VB VG

* bias leg
* Quarter copy of the core mirror unit (430/4.9 on 28.7 kOhm), so the bias follows the
* PTAT current over corners and temperature. Resize it with the mirrors.
* gm/ID 17 at L 4.9, tt: 0.012 uA/um, 1.25 uA at 27 C; five fingers of 21.5
XBIASP BIAS VG BIASSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=107.5 l=4.9 nf=5 ad=18.705 as=18.705 pd=130.74 ps=130.74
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
* gm/ID 16 at L 8, tt: 0.16 uA/um; one diffusion, shared source
XBIASN1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=1.16 pd=16.58 ps=8.29
XBIASN2 VBP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=1.16 pd=16.58 ps=8.29
* gm/ID 13 at L 4, tt: 0.06 uA/um, low overdrive for the tail at ss
XVBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias filter
* The bias leg follows VG, so an unfiltered VBP makes the second-stage load follow VG
* as well, a diode-like load that leaves the second stage little gain at crossover
* (40 degrees at ff, 125 C without the filter). A slower filter gains a few degrees
* but stretches start-up and the slow tail of the step response.
* The filter capacitor returns to VDD: the tail and XSOURCE are pfets, so their gates must
* follow the supply at ripple frequencies. Returned to VSS, both saw the whole ripple across
* gate and source.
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
XFILTERCAP VDD VBPFILTER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
* One resistor unit under the tail makes the tail current grow slower than the
* second-stage load as VG falls, which keeps the amplifier output conductance positive
* at DC. Without it the sign rests on a balance of small terms; where it turns, the
* loop gain is negative below a few Hz and the loop bench rejects it.
* gm/ID 13 at L 4, tt: 0.057 uA/um, 2.3 uA
* two fingers of 20
XTAIL TAIL VBPFILTER TAILSOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XRTAIL TAILSOURCE VDD VSS sky130_fd_pr__res_high_po w=0.69 l=6.5

* input pair, wells on WELL
* The wells sit on WELL, a filtered copy of VDD, not on VDD itself: on VDD the pair's
* gate-to-well capacitance coupled the supply ripple into VA and VB, whose impedances
* differ (about 5 and 16 kOhm), and the amplifier rectified the difference into a shift
* of VOUT (-48 K at tt, 2 MHz). Not on TAIL either: a well on TAIL put the pair's whole
* gate-to-well capacitance on the tail, which took 15 us to charge at ss, -40 C. With the
* well near VDD the body effect raises VSG by 30 mV at -40 C, where the tail has the
* least headroom, and by 130 mV at 125 C, where a pair with its well on TAIL fell to
* 0.08 V of VSD - VDSAT (fs, 1.98 V).
* gm/ID 21 at L 4, tt: 0.0008 uA/um; 6144 um2 each, 0.20 mV offset sigma by estimate
* 64 fingers of 24 each, two-finger units ABBA, sources shared on TAIL
XINA DIODE VA TAIL WELL sky130_fd_pr__pfet_01v8_lvt w=1536 l=4 nf=64 ad=222.72 as=229.68 pd=1554.56 ps=1603.14
XINB STAGE1 VB TAIL WELL sky130_fd_pr__pfet_01v8_lvt w=1536 l=4 nf=64 ad=222.72 as=229.68 pd=1554.56 ps=1603.14

* load mirror
* gm/ID 22 at L 16, tt: 0.013 uA/um (runs at 0.007); VGS 0.43 V at ff, 125 C
* 8 fingers of 20 each, interleaved like the pair, with dummies
XLOADA DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=16 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
XLOADB STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=16 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32

* second stage
* XDRIVE runs at 0.8 of the load current per square: at L 4 it needs the lower
* density to sit at the load VGS, which keeps the systematic offset below 0.1 mV.
* gm/ID 22 at L 4, tt: 0.058 uA/um (runs at 0.023), 5 uA; ten fingers of 22.6
XDRIVE VG STAGE1 FOOT VSS sky130_fd_pr__nfet_01v8 w=226 l=4 nf=10 ad=32.77 as=39.324 pd=228.9 ps=274.68
* four times XVBP, four fingers of 20
XSOURCE VG VBPFILTER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* Miller capacitor and nulling resistor
* 145 kOhm puts the zero near the VG pole; shorted, the margin falls below 55 degrees
XRNULL1 NULLSTART NULLTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL2 NULLTAP1 NULLTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL3 NULLTAP2 NULLTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL4 NULLTAP3 NULLTAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL5 NULLTAP4 MILLER VSS sky130_fd_pr__res_high_po w=0.35 l=28
XMILLER MILLER VG sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5

* well filter
* 200 kOhm with 5 pF and the pair's own 22 pF: about 6 us, so ripple from 100 kHz up
* reaches VA and VB at least 11 dB down
XRWELL1 VDD WELLTAP VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWELL2 WELLTAP WELL VSS sky130_fd_pr__res_high_po w=0.35 l=100
XWELLCAP VSS WELL VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=16 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* well hold after enable
* XWELLHOLD ties WELL to VDD while EN is low and for about 15 us after ENABLE rises, the
* delay of WELLGATE. Without it the pair's source junction dragged the well up during the
* supply ramp, VA and VB kicked it 0.4 V above VDD at enable, and its 6 us recovery
* reached VB through the gate-to-well capacitance (ss start-up 22 to 40 us).
* switch, lvt so that it is still on when WELLGATE lags by 0.5 V at ss, -40 C
XWELLHOLD WELL WELLGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 MOhm with 16 pF
XRDELAY1 ENABLE DELAYTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY2 DELAYTAP1 DELAYTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY3 DELAYTAP2 DELAYTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY4 DELAYTAP3 DELAYTAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY5 DELAYTAP4 DELAYTAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY6 DELAYTAP5 DELAYTAP6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY7 DELAYTAP6 DELAYTAP7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY8 DELAYTAP7 DELAYTAP8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY9 DELAYTAP8 DELAYTAP9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY10 DELAYTAP9 WELLGATE VSS sky130_fd_pr__res_high_po w=0.35 l=100
XDELAYCAP VSS WELLGATE VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=16 nf=6 ad=17.4 as=20.3 pd=121.74 ps=142.03

* power-down
* XPRESET holds MILLER at VDD while EN is low, so Cc rests near the charge it carries
* when running. Without it Cc rests at the full supply, and the first cut's amplifier
* needed 50 us at ss to recharge it after EN rose.
XENABLEP VG ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XPRESET MILLER ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
* XNULLSWITCH opens the preset's path into STAGE1 while EN is low. Without it 5 uA flows
* from the preset through Rz into the first stage.
* switch, a few hundred Ohm in series with Rz when on
XNULLSWITCH STAGE1 ENABLE NULLSTART VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.9 as=0.9 pd=4.9 ps=4.9
XENABLEN FOOT ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends ptat_amp
