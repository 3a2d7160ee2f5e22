* ptat_amp

.subckt ptat_amp VDD VSS ENABLE DISABLE VA VB VG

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
* floor current while enabled, a tenth of the leg's current at ff, 125 C: with the bias leg
* slaved to VG, the undershoot that follows the start (VG near VDD) took the tail current to
* nearly zero, and the first stage then needed 20 us to slew XDRIVE's gate back (ff start-up
* 45 to 50 us). At L 40 it cost 4 dB of gain margin at ff, 125 C (step overshoot 19.5 %).
* four in series, L 80 in all, for a small current from a gate at VSS
XBIASFLOOR1 BIAS DISABLE FLOORTAP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIASFLOOR2 FLOORTAP1 DISABLE FLOORTAP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIASFLOOR3 FLOORTAP2 DISABLE FLOORTAP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIASFLOOR4 FLOORTAP3 DISABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* 1 MOhm with 3 to 5 pF over corners (the gate sits only 0.34 to 0.72 V below VDD, so the
* capacitor is not fully inverted): corner 35 to 55 kHz. With 0.8 pF the tail current
* followed the bias leg down when a falling supply step lifted VG, and the amplifier, left
* with too little tail current to slew, took 48 us to recover at ss.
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
* eight fingers of 12.5/10
XFILTERCAP VDD VBPFILTER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
* XFILTERHOLD shorts eight of the ten filter units while EN is low and until HOLD rises, so
* the tail and XSOURCE follow the bias leg within about 1 us at start-up; the whole filter
* alone took the ss start-up from 28 to 45-55 us. With the whole filter shorted the tail
* followed the bias leg through the start's undershoot as well (tt start-up 33 us at -40 C).
* Its gate is the buffered delay HOLD, not the RC ramp itself: VBP sits only 0.72 V below
* VDD at ss, -40 C, and a switch gated by the ramp let go 10 us after enable.
* switch, lvt so that it passes VBP, VDD less one VSG, with 0.35 V of overdrive at ss, -40 C;
* minimum width, for the least charge onto the filter when it opens
XFILTERHOLD VBP HOLD FILTERTAP8 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* 5.8 pF (59 by 49.5 um): with 4.9 pF the bias floor left the extracted loop a step overshoot
* of 18.5 % at ff, 125 C
XRNULL1 NULLSTART NULLTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL2 NULLTAP1 NULLTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL3 NULLTAP2 NULLTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL4 NULLTAP3 NULLTAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=28
XRNULL5 NULLTAP4 MILLER VSS sky130_fd_pr__res_high_po w=0.35 l=28
XMILLER MILLER VG sky130_fd_pr__cap_mim_m3_1 w=59 l=49.5

* well filter
* 100 kOhm with 5 pF and the pair's own 22 pF: about 3 us, so ripple from 1 MHz up
* reaches VA and VB at least 25 dB down. With 200 kOhm the well took 30 us to follow a
* 0.36 V supply step, and its body effect on the pair held VOUT off by up to 45 mV meanwhile.
XRWELL VDD WELL VSS sky130_fd_pr__res_high_po w=0.35 l=100
XWELLCAP VSS WELL VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=16 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* well hold after enable
* XWELLHOLD ties WELL to VDD while EN is low and after ENABLE rises until HOLD rises.
* Without it the pair's source junction dragged the well up during the supply ramp, VA and
* VB kicked it 0.4 V above VDD at enable, and its 6 us recovery reached VB through the
* gate-to-well capacitance (ss start-up 22 to 40 us).
* switch, lvt for a low on-resistance at ss, -40 C; small, since the charge it leaves on WELL
* when it opens disturbs VOUT (w 10: 0.4 mV at release)
XWELLHOLD WELL HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummy on HOLDB, which takes back the switch's channel charge as it opens
XWELLDUMMY WELL HOLDB WELL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 MOhm with 32 pF (fifteen fingers of 16/16), so HOLD rises 19 to 28 us after ENABLE, once
* the loop has settled. The capacitor is a pfet with its well on VSS, in accumulation from
* 0 V up: an nfet capacitor holds little charge below its threshold, and the ramp crossed the
* inverter 8 us after ENABLE at ss, -40 C. At 1 MOhm the filter hold let go while VBP was
* still 50 mV from final, and the slow filter then held VOUT 3 mV off until 45 us at ss,
* 125 C; at 16 pF it let go in the undershoot that follows the start at ff (ff start-up 34
* to 38 us against 21 to 27 us).
XRDELAY1 ENABLE DELAYTAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY2 DELAYTAP1 DELAYTAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY3 DELAYTAP2 DELAYTAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY4 DELAYTAP3 DELAYTAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY5 DELAYTAP4 DELAYTAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY6 DELAYTAP5 DELAYTAP6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY7 DELAYTAP6 DELAYTAP7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY8 DELAYTAP7 DELAYTAP8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY9 DELAYTAP8 DELAYTAP9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY10 DELAYTAP9 DELAYTAP10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY11 DELAYTAP10 DELAYTAP11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY12 DELAYTAP11 DELAYTAP12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY13 DELAYTAP12 DELAYTAP13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY14 DELAYTAP13 DELAYTAP14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY15 DELAYTAP14 DELAYTAP15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY16 DELAYTAP15 DELAYTAP16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY17 DELAYTAP16 DELAYTAP17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY18 DELAYTAP17 DELAYTAP18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY19 DELAYTAP18 DELAYTAP19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDELAY20 DELAYTAP19 WELLGATE VSS sky130_fd_pr__res_high_po w=0.35 l=100
XDELAYCAP VSS WELLGATE VSS VSS sky130_fd_pr__pfet_01v8 w=240 l=16 nf=15 ad=37.12 as=37.12 pd=260.64 ps=260.64
* XDELAYRESET empties the delay while EN is low. Without it, 50 us off left the ramp a third
* of the way up, HOLD rose 8 us after re-enable, and the re-enabled start took 33 us at ss, 125 C.
XDELAYRESET WELLGATE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two inverters square the ramp into HOLD, which rises as WELLGATE crosses the first one's
* threshold; the first is long, to limit its crowbar current during the slow ramp
XHOLDP1 HOLDB WELLGATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHOLDN1 HOLDB WELLGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHOLDP2 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLDN2 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
