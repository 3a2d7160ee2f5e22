* ptat_startup

.subckt ptat_startup VDD VSS EN VG ENABLE DISABLE

* input protection
* EN reaches gates only. The diode gives its route a junction for antenna charge and, behind
* the resistor, clamps fast negative excursions. No diode goes to VDD: EN is driven from the
* logic supply and would feed VDD through it while the IP is unpowered.
XRENABLE EN ENGATE VSS sky130_fd_pr__res_high_po w=0.69 l=6.5
XENCLAMP VSS ENGATE sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64

* enable trigger
* The long head and foot carry every static current of the trigger, at most 1.2 uA over
* corners. Keep the devices on ENGATE short: long input devices kicked NFOOT with their
* channel charge on a 1 us EN step and lowered the upper threshold by 0.2 V.
XTRIGHEAD TRIGVDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XTRIGFOOT TRIGVSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* thresholds 0.65 to 0.91 V rising, 0.39 to 0.62 V falling, hysteresis at least 0.21 V
XTRIGN1 NFOOT ENGATE TRIGVSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRIGN2 TRIGGER ENGATE NFOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRIGN3 TRIGVDD TRIGGER NFOOT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XTRIGP1 PHEAD ENGATE TRIGVDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRIGP2 TRIGGER ENGATE PHEAD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRIGP3 TRIGVSS TRIGGER PHEAD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable buffers
* DISABLE is driven from RESERVOIR, not VDD, so that it rises when the supply collapses with EN
* tied to it. Driven from VDD it fell with the supply, nothing emptied the amplifier's hold
* delay, and a restart after a short time at 0 V let the hold go at once (ss restart 42 us).
XBUFP ENABLE TRIGGER VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBUFN ENABLE TRIGGER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt, for drive from a reservoir of only 1.1 V at ss, -40 C; long, since it sees the same small
* VSG as XLOWP while the supply falls, and at ff, 125 C a short device drained the reservoir
* into XINVN before SUPPLYLOW rose
XINVP DISABLE ENABLE RESERVOIR RESERVOIR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINVN DISABLE ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* supply-low detector
* SUPPLYLOW rises from the reservoir once VDD falls about an lvt nfet and an lvt pfet threshold
* below its running level, and XSUPPLYOFF then pulls ENABLE low, so DISABLE rises without a
* fight against XINVN. The hold delay's charge holds ENABLE near 0.5 V through its resistor once
* VDD is gone, which left XINVP too weak when it acted alone, and with a slow fall XINVN drained
* the reservoir.
* Both pfets sit in a well of their own on RESERVOIR, since a well on VDD clamps their drains a
* diode above the collapsed supply.
XLOWP SUPPLYLOW VDD RESERVOIR RESERVOIR sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight in series, L 160 in all, about 0.5 uA at ff, 125 C: the reservoir supplies this
* current while the supply falls through the trip point
XLOWN1 SUPPLYLOW VDD LOWTAP1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN2 LOWTAP1 VDD LOWTAP2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN3 LOWTAP2 VDD LOWTAP3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN4 LOWTAP3 VDD LOWTAP4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN5 LOWTAP4 VDD LOWTAP5 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN6 LOWTAP5 VDD LOWTAP6 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN7 LOWTAP6 VDD LOWTAP7 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOWN8 LOWTAP7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* an nfet as wide as XBUFP, so it wins while the supply still drives the buffer
XSUPPLYOFF ENABLE SUPPLYLOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reservoir
* lvt follower, one threshold below VDD, which cannot discharge the reservoir into a falling
* supply; long, for little reverse leakage at ff, 125 C
XRESCHARGE VDD VDD RESERVOIR VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.8 pF, about four times the DISABLE net (mostly the bias floor's gates)
XRESCAP RESERVOIR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica of the mirrors
* Degenerated like the mirror unit (430/4.9 on 28.7 kOhm) at a quarter of its current, so it
* follows the core when VG lags a supply step. It rests in triode while the core runs and puts
* its whole gate capacitance on VG: a 107.5/4.9 copy cost 2.9 degrees of margin at ff, 125 C.
* Below L 2 its leakage at ff, 1.62 V, 125 C (86 nA at L 1) overtakes the sink.
XMSENSE SENSE VG SENSESOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 114.8 kOhm
XRSENSE1 VDD SENSETAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE2 SENSETAP1 SENSETAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE3 SENSETAP2 SENSETAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE4 SENSETAP3 SENSETAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE5 SENSETAP4 SENSETAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE6 SENSETAP5 SENSETAP6 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE7 SENSETAP6 SENSETAP7 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE8 SENSETAP7 SENSETAP8 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE9 SENSETAP8 SENSETAP9 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE10 SENSETAP9 SENSETAP10 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE11 SENSETAP10 SENSETAP11 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE12 SENSETAP11 SENSETAP12 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE13 SENSETAP12 SENSETAP13 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE14 SENSETAP13 SENSETAP14 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE15 SENSETAP14 SENSETAP15 VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRSENSE16 SENSETAP15 SENSESOURCE VSS sky130_fd_pr__res_high_po w=0.35 l=6.3

* weak sink
* 32 x L 20 sets 60 to 245 nA over corners (127 nA at tt 27 C), so SENSE falls once the core
* carries less than 4 to 21 % of its running current. It needs no switch, because XMRESET
* empties it while EN is low.
XMSINK1 SENSE VDD SINKTAP1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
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
XMSINK16 SINKTAP15 VDD SINKTAP16 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK17 SINKTAP16 VDD SINKTAP17 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK18 SINKTAP17 VDD SINKTAP18 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK19 SINKTAP18 VDD SINKTAP19 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK20 SINKTAP19 VDD SINKTAP20 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK21 SINKTAP20 VDD SINKTAP21 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK22 SINKTAP21 VDD SINKTAP22 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK23 SINKTAP22 VDD SINKTAP23 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK24 SINKTAP23 VDD SINKTAP24 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK25 SINKTAP24 VDD SINKTAP25 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK26 SINKTAP25 VDD SINKTAP26 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK27 SINKTAP26 VDD SINKTAP27 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK28 SINKTAP27 VDD SINKTAP28 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK29 SINKTAP28 VDD SINKTAP29 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK30 SINKTAP29 VDD SINKTAP30 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK31 SINKTAP30 VDD SINKTAP31 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSINK32 SINKTAP31 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SENSE held low while disabled
* The pull-down then fires as soon as EN rises, without waiting for the sink to discharge the
* filter.
XMRESET SENSE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* sense filter
* About 0.5 pF: the sink moves SENSE by at most 0.25 V/us, so the dip of the core current after
* a falling supply step does not fire the pull-down. Keep it on VSS. Tied to VG it made the
* transient benches ring at a 100 ns step (VOUT 0.5 mV peak to peak at fs, 1.62 V, -40 C).
XSENSECAP SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pull-down on VG
* Its well sits on VG, not VDD: without body effect it still pulls VG below the
* trip point at ss, 1.62 V, -40 C, where the running VG is only 0.82 V.
* switch, wide and short to sink the amplifier's pull-up at the trip point
XMPULL PULLFOOT SENSE VG VG sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* foot switch
* XMPULL is fully on while EN is low (SENSE at VSS, VG at VDD), so the foot alone opens its path.
* L 0.5 keeps its leakage near 0.1 nA at ff, 125 C.
XMFOOT PULLFOOT ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load, estimate
CWIRESENSE SENSE VSS 20f
CWIREPULLFOOT PULLFOOT VSS 10f
CWIREENABLE ENABLE VSS 50f
.ends ptat_startup
