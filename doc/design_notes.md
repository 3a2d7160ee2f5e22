# Design notes

These notes keep the reasons behind the sizes of gotempsense, the failures met on the way, and the runs that the design reviews asked for. Each figure names its run and says whether it comes from the schematic (transistors with estimated wire loads) or from the extracted layout of the core and the amplifier (ptat_startup and ptat_output stay schematic there). Runs named `signoff sim` or `signoff run`, `make mismatch` and `make crossings` are commands on the committed circuit. Figures called scratch runs come from decks and scripts run while sizing (DC temperature sweeps, mismatch groups switched one at a time, transients), which are not kept in the repository.

## Present design

The sections on the error after correction and on the input pair's wells record the first release's sizing on its own circuit (mirrors 430/4.5 without drain strings, the pair's wells on VDD); where they say committed, they mean that release. The second release's changes and their runs are in Supply sensitivity, Supply ripple, supply steps and enable, Layout and Crossings, and the datasheet gives the present figures.

The blocks were sized from the gm/ID tables of `make gmid` (build/gmid/CORNER/gmid_table.txt).

| Block | Sizing |
|---|---|
| ptat_core, ptat_output | MP1 to MP3 are pfet_01v8_lvt 430/4.9 in 8 fingers of 53.75 um, in weak inversion (gm/ID about 17 at 27 C), each on 8 res_high_po units (28.7 kOhm, 0.14 V at 27 C). MP1 and MP2 drive VA and VB through drain strings of 26 1/2 units. R1 is 3 units, R_out 49 2/5 units of the same 0.69 x 6.5 um segment. While EN is low an nfet pulls VOUT to VSS. |
| ptat_amp | Pair 1536/4 in 64 fingers (6,144 um2 each), wells on WELL (100 kOhm from VDD, 5 pF to VSS), on a 2.3 uA tail. nfet load 160/16, second stage 226/4 against 80/4 at 5 uA, Cc 5.8 pF (59 x 49.5 um MIM) with Rz 145 kOhm (5 units of 0.35 x 28 um). The bias leg is a quarter copy of the mirror unit, with a floor current of four pfet_01v8 0.42/20 in series, and reaches the tail and the second-stage load through a 1 MOhm filter with 3 to 5 pF to VDD (a pfet_01v8_lvt 100/10 whose gate sits near its threshold). A delay (2 MOhm into 32 pF, squared by two inverters into HOLD) holds the well at VDD and shorts eight filter units for 19 to 28 us after enable. While EN is low a switch holds the far plate of Cc at VDD, another opens Rz from STAGE1, and the delay is emptied. |
| ptat_startup | EN through one res_high_po unit with a diode clamp into a CMOS Schmitt trigger, buffered into ENABLE and DISABLE. DISABLE is driven from RESERVOIR, a 1.8 pF MIM capacitor held one lvt threshold below VDD by an nfet follower. A detector powered from the reservoir (SUPPLYLOW) pulls ENABLE low once VDD falls about two thresholds below its running level, so every power-down, fast or slow, raises DISABLE and empties the hold delay, SENSE and VOUT. A 48/2 replica on VG on 16 units against a 32-device weak sink; SENSE is held low while disabled and filtered by 0.5 pF. The pull-down is a pfet_01v8_lvt 16/0.35 whose well sits on VG, with a foot switch that opens it while EN is low. |

## Error after the 27 C correction

### The mean

With no mismatch the first cut read +0.28 K at -40 C and +0.58 K at 125 C after the correction. Scratch runs at tt split this into the ΔVBE of the pnps and the ratio of MP3's current to MP2's, each corrected on its own:

| Quantity (first cut, tt, no mismatch) | -40 C | 125 C |
|---|---|---|
| VOUT | +0.28 K | +0.58 K |
| ΔVBE = VA - V(EMITTER2) | -0.56 K | +1.83 K |
| I(MP3) / I(MP2) | +1.02 K | -1.44 K |

The pnps make most of the curvature and a tilt, and the channel-length modulation of MP3 against MP2 (VB - VOUT moves from +0.13 V cold to -0.64 V hot) tilts the other way. The tilt can be set by the mirror length, while the curvature that remains (the sum of the two ends, about +0.7 to +0.9 K) stays. Scratch runs of the mirror length, with MP1 to MP3 and the bias leg changed together, at tt with no mismatch:

| Mirror (W/L) | -40 C | 125 C | Slope (mV/K) | Linearity (K) |
|---|---|---|---|---|
| 430/6 (first cut) | +0.28 | +0.58 | 2.999 | 0.275 |
| 394/5.5 | +0.37 | +0.45 | 2.995 | 0.275 |
| 358/5 | +0.47 | +0.29 | 2.990 | 0.275 |
| 322/4.5 | +0.60 | +0.10 | 2.983 | 0.274 |
| 315.5/4.4 | +0.63 | +0.05 | 2.982 | 0.274 |
| 430/4.5 | +0.68 | +0.03 | 2.980 | 0.289 |

430/4.5 keeps the width, and so the mirror's drift and noise, and puts the hot mean at zero. The cold end then carries the mean, which suits it, because its spread is about 0.6 of the hot end's. R_out gained a third of a unit to bring the slope back to 3.00 mV/K. The committed circuit reads +0.65 K at -40 C and +0.05 K at 125 C at tt with no mismatch (`signoff run signoff/gotempsense.toml`, extracted core and amplifier, slope 3.0003 mV/K).

A resistor-based tilt was also tried in scratch runs and not kept: R_out made of shorter segments than R1 has more head resistance, which the kit models with no temperature coefficient, so the ratio R_out/R1 gains a tilt. It works in the model (0.69 x 5.0 um segments, with the gain left low, gave -0.02 K hot), but it rests on the heads having no temperature coefficient, where a commented-out model in the kit's resistor file gives them -4.3e-4 /K, and it breaks the unit-segment matching of R1 and R_out.

### The spread

Scratch runs of the transfer bench at tt over samples 1 to 300, with one group of the kit's mismatch switches on at a time and the same seeds, on the present schematic. The offset part is the error that VA - VB at each temperature explains; the rest is what the group moves otherwise.

| Group switched on | Sigma at 125 C (K) | Offset part (K) | Rest (K) | Sigma at -40 C (K) | Offset sigma (mV) |
|---|---|---|---|---|---|
| all | 0.783 | 0.420 | 0.697 | 0.456 | 0.215 |
| pnp IS and XTI | 0.649 | 0.001 | 0.650 | 0.338 | 0.000 |
| pnp BF | 0.115 | 0.000 | 0.115 | 0.089 | 0.000 |
| pfet_01v8_lvt (pair, mirrors, bias and tail) | 0.363 | 0.337 | 0.169 | 0.237 | 0.187 |
| nfet_01v8 (load, second stage, bias mirror) | 0.222 | 0.228 | 0.006 | 0.187 | 0.095 |
| res_high_po bodies | 0.065 | 0.000 | 0.065 | 0.031 | 0.001 |
| res_high_po heads | 0.111 | 0.000 | 0.111 | 0.023 | 0.001 |
| pfet_01v8 switches, gate oxide, MIM | 0.000 | | | 0.000 | 0.000 |

The groups add in quadrature to 0.80 K against 0.78 K with all switched on. The mean with all groups on is +0.03 K at 125 C and +0.67 K at -40 C. The pfet_01v8_lvt rest (0.17 K) is the drift of the mirror ratios, and the nfet offset part is larger per millivolt than the pair's because the load's share of the offset shrinks as it warms.

The kit ties each pnp's XTI to its IS draw, and that part survives the correction: it is the floor of the spread, and no sizing removes it. The mismatch of res_high_po's heads (the kit's res_generic_po_head switch) is a group of its own. A first decomposition missed it, so its share showed up in every group and was read as a regular-pfet effect (see the failures table).

### Attempts on error_hot

| Attempt | Change | 300 samples at tt: mean, sigma, mean + 3 sigma at 125 C | Cost |
|---|---|---|---|
| 1 | first cut (mirrors 430/6, pair 640/6, wells on TAIL) | +0.55 K, 0.83 K, 3.05 K (samples 1 to 30: 3.86 K) | |
| 2 | pair 850/8 | 3.56 K on samples 1 to 30; not run over 300 | gain margin at ff, 125 C 10.0 to 8.2 dB, ss start-up 32.9 to 37.4 us; not kept |
| 3 | mirrors 430/4.5 | 0.00 K, 0.83 K, 2.50 K | |
| 4 | mirrors 430/4.5, pair 768/8, wells on TAIL | -0.03 K, 0.79 K, 2.41 K | ss start-up 36.2 us; linearity 0.52 K at fs, 1.98 V; not kept |
| 5 | mirrors 430/4.5, pair 1536/4 with wells on VDD, Rz 145 kOhm (committed) | +0.03 K, 0.78 K, 2.38 K; -40 C: +0.67 K, 0.46 K, 2.03 K | phase margin at ff, -40 C 68.1 to 64.3 deg (schematic) |

Attempts 1, 3, 4 and 5 are scratch runs on the schematic, with the seeds that signoff uses (sample k is seed k). Attempt 2 is from the first cut's notes.

### Records of `make mismatch`

`make mismatch` runs the transfer bench over samples 1 to 300 at tt through `signoff/gotempsense.toml`, that is with the core and the amplifier extracted, and prints the statistics of samples 1 to 30 and 1 to 300.

The second release's run (`make mismatch SAMPLES=300 JOBS=4`, 85 minutes beside other runs) used the amplifier layout of commit aab9a8c. The later changes of the hold, the capacitor fingers and Cc act only in transients, so the circuit's DC sweep is the same, but the redrawn layout numbers its devices otherwise, so the same seeds draw other values: CI's samples 1 to 30 on the committed layout read +1.54 K at -40 C and +2.17 K at 125 C (mean + 3 sigma), where this run's samples 1 to 30 read +1.76 K and +2.33 K. It also gives the corrected error with the correction and the reading both at 1.62 V (low_supply) and at 1.98 V (high_supply):

| Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| error_cold (K) | 1 to 300 | +0.607 | 0.441 | -0.715 | +1.929 |
| error_hot (K) | 1 to 300 | +0.053 | 0.756 | -2.214 | +2.319 |
| offset (mV) | 1 to 300 | +0.029 | 0.215 | -0.617 | +0.674 |
| error_cold_low_supply (K) | 1 to 300 | +0.533 | 0.440 | -0.786 | +1.853 |
| error_hot_low_supply (K) | 1 to 300 | -0.374 | 0.784 | -2.727 | +1.978 |
| error_cold_high_supply (K) | 1 to 300 | +0.618 | 0.440 | -0.702 | +1.937 |
| error_hot_high_supply (K) | 1 to 300 | +0.134 | 0.753 | -2.126 | +2.393 |
| error_hot (K) | 1 to 30 | +0.171 | 0.721 | -1.991 | +2.332 |
| error_hot_low_supply (K) | 1 to 30 | -0.259 | 0.749 | -2.505 | +1.988 |

Every target holds: at most 2.5 K at both ends at 1.8 V (2.32 K hot) and at most 2.8 K at both ends at 1.62 V and 1.98 V. The tightest is the hot end at 1.62 V, 2.73 K, where the mean moves by -0.43 K against 1.8 V. Finding 19 of the plan's review expected this: at 1.62 V the spread alone takes about 2.4 K.

The first release's run (37 minutes with 5 parallel runs, mirrors 430/4.5 without drain strings):

| Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| error_cold (K) | 1 to 30 | +0.593 | 0.393 | -0.585 | +1.772 |
| error_hot (K) | 1 to 30 | +0.171 | 0.649 | -1.776 | +2.118 |
| offset (mV) | 1 to 30 | -0.023 | 0.207 | -0.643 | +0.597 |
| error_cold (K) | 1 to 300 | +0.629 | 0.457 | -0.743 | +2.002 |
| error_hot (K) | 1 to 300 | +0.099 | 0.793 | -2.279 | +2.476 |
| offset (mV) | 1 to 300 | +0.028 | 0.213 | -0.612 | +0.668 |

Both ends are within the 2.5 K target over 300 samples, the hot end by 0.02 K. The hot mean of the 300 (+0.10 K) differs from the no-mismatch figure (+0.05 K) by about one standard error of the mean (0.046 K).

The sign-off rows take samples 1 to 30. With the extraction the devices are numbered as drawn, so these are other draws than the schematic's samples 1 to 30. The schematic configuration (`signoff/gotempsense_schematic.toml`) runs the same rows on the schematic, where samples 1 to 30 draw an offset sigma of 0.29 mV against 0.215 mV for the 300, and read 3.00 K at 125 C, exactly at the limit. Ten disjoint sets of 30 schematic samples read from 1.74 to 3.00 K.

## Input pair wells and start-up

With the wells on TAIL, as the plan had them, the tail must charge the pair's gate-to-well capacitance as TAIL rises by a VSG at enable, while the filtered bias of the tail is still settling. At ss, -40 C the tail took from 10 us to 25 us to rise, and the loop then overshot (VG down to 0.42 V) before it settled at 36.2 us with the 768/8 pair. At fs, 1.98 V, 125 C the same pair kept only 0.08 V of VSD - VDSAT, because a pair deep in weak inversion with its well on the source has a VSG near 60 mV there. Its offset then moved by -0.07 mV between 27 C and 125 C, which bent the transfer to 0.52 K of linearity at that crossing.

With the wells on VDD the tail no longer charges the well, and the body effect lifts VSG. The pair was widened to W/L 384 at the same area, so that the rise is 30 mV at -40 C, where the tail has the least headroom, and 130 mV at 125 C, where the pair needs it (scratch operating points at tt, 1.8 V, against the 768/8 pair with its wells on TAIL). The VB side now sees the gate-to-well capacitance, which cost about 4 degrees of margin; one more unit of Rz (145 kOhm) restored most of it.

| Pair, schematic | ss start-up, -40 C | sf, 1.62 V, res and cap high, start-up -40 C | fs, 1.98 V, passives low, linearity | Phase margin, ff, -40 C | Tail VSD - VDSAT, sf, 1.62 V, passives low |
|---|---|---|---|---|---|
| 768/8, wells on TAIL, Rz 116 kOhm | 36.2 us | 37.9 us | 0.52 K | 68.1 deg | 0.070 V |
| 512/12, wells on TAIL | 38.0 us | 36.1 us | 0.41 K | 67.2 deg | not run |
| 1536/4, wells on VDD, Rz 116 kOhm | 21.7 us | 22.2 us | 0.34 K | 60.4 deg | 0.097 V |
| 1536/4, wells on VDD, Rz 145 kOhm (committed) | 22.4 us | 23.0 us | 0.34 K | 64.3 deg | 0.097 V |

These are scratch `signoff sim` runs of candidate netlists. The change was reviewed on its schematic while it was being drawn; the findings are in `doc/design_review.rst` (R9 onwards).

## Layout

The core and the amplifier are drawn by `layout/ptat_core.py` and `layout/ptat_amp.py`, on primitives shared in `layout/devices.py`, and `make layout` writes their GDS. The core takes its sizes from `tools/write_core_blocks.py`, which also types out its schematic, so the two cannot drift.

| Block | Floorplan | Area (`signoff run`) |
|---|---|---|
| ptat_core | MP1 and MP2 in one n-well row of 8 + 8 fingers, islands D ABBAABBA D, with tap strips between islands for LU.3; 21 resistor units in one row, D ABBAABBA RRR ABBAABBA D, so the two degeneration strings share a centroid with R1 in the middle; the two drain strings in a row of their own under the arrays; the 3 by 3 pnp array with Q1 in the middle, the eight Q2 emitters joined by a symmetric met1 ring | 11,602 um2 (116.3 x 99.8 um) |
| ptat_amp | two rows of the input pair (ABBA and BAAB, 64 + 2 gates each) on the well WELL, the load mirror in two interleaved nfet rows with dummies, the second stage and switches beside it; the filter and hold rows with the floor, the hold switches and the inverters, under the Miller capacitor; the delay capacitor in its own n-well on VSS under the spine; the bias pfets in a row above, the long resistor strings (filter, tail, well, delay) in a column at the right | 49,833 um2 (347.9 x 143.3 um) |

Both pass DRC (KLayout and Magic's full rules), LVS and extraction (capacitance only) in `signoff run signoff/ptat_core.toml` and `signoff/ptat_amp.toml`. The filter capacitor is drawn as 8 fingers of 12.5 um and the delay capacitor as 15 of 16 um, and the schematic says so. The Miller capacitor sits over the filter and hold rows only, with no matched device under it. In the first redraw (56,708 um2) extraction cost 3.4 degrees of margin at ff, 125 C (66.1 to 62.6), most of it the wiring of STAGE1 (425 fF, mostly against VB inside the pair and against DIODE on the adjacent buses, 3.3 degrees) and of VB (2.5 degrees), as scratch runs that dropped one net's wiring at a time showed. The compacted layout gave 62.5 degrees there, and with Cc at 5.8 pF (below) 70.8 degrees, with the shorted-Rz fault caught at 43.1 degrees (`signoff run signoff/ptat_amp.toml`, core as schematic).

| Layout failure | Cause | Fix |
|---|---|---|
| The script's bus-band check stopped with "the buses of rows delay and filter meet on the spine" | Float rounding when two rows sat exactly the band gap apart | Bands are compared through one helper with a 1e-6 tolerance, later bus by bus in riser order |
| DRC psdm.1 beside the lone 0.35 um well resistor | The kit widens a lone narrow unit's rpm to 1.27 um, which the string spacing did not allow for | The spacing adds the widening; the width is RPM_WIDTH in `layout/devices.py` |
| "the Miller capacitor reaches the bias row's devices" | Tighter clearances dropped the bias row below the capacitor's room | The bias row is placed from the capacitor's top |
| The area went up to 50,514 um2 when the bias row was raised as far as its buses allowed | The resistor column stands on the bias row's buses | The bias row is raised only as far as the capacitor needs |

## Supply sensitivity

The transfer bench repeats its temperature sweep at 1.62 V and 1.98 V and prints the change of VOUT over the 0.36 V range, as %/V of VOUT at the corner's supply, at -40, 27 and 125 C, and the largest change over the range in kelvin (supply_error). The first release's figures were 1.09, 1.01 and 1.21 K at tt, ss and ff, mostly at 125 C, where MP3 sat nearer the edge of saturation than MP1 and MP2. The drain strings now lift MP1 and MP2 to VOUT's level, so the three mirrors lose headroom together, and one unit more or less moves the change at 125 C by about 0.25 K. The mirrors went from L 4.5 to 4.9 to bring the corrected error at 125 C back near zero. The present figures are under Supply range below.

## Supply ripple, supply steps and enable

The second release holds VOUT against a supply shared with switching regulators, and gives EN a threshold. The benches are in `signoff/include/supply.toml` and run on the extracted blocks in `signoff/gotempsense.toml`. The figures in this section come from `signoff sim signoff/gotempsense.toml BENCH --corner C --schematic` on the committed circuit unless they name another run.

### What changed

| Block | Change | Reason |
|---|---|---|
| ptat_startup | EN enters through one res_high_po unit and a diode clamp, then a CMOS Schmitt trigger (XTRIGN1 to 3, XTRIGP1 to 3) with long head and foot devices, and buffers that drive ENABLE and DISABLE | Seven power-down devices of both polarities had each its own threshold on EN |
| ptat_startup | Replica 48/2 on 16 units (114.8 kOhm), SENSE reset low while disabled and filtered by 0.5 pF to VSS | A 1 us supply step must not fire the pull-down, and the leg must fire at once after enable |
| ptat_amp | Bias filter capacitor to VDD (pfet_01v8_lvt 100/10, 3 to 5 pF at its bias) | The tail and XSOURCE are pfets, so their gates must follow VDD at ripple frequencies; the larger capacitor keeps the tail current up when a falling step lifts VG |
| ptat_amp | Pair wells on WELL, 100 kOhm from VDD with XWELLCAP to VSS | Ripple through the pair's gate-to-well capacitance reached VA and VB, whose impedances differ |
| ptat_amp | Delay of 2 MOhm into 32 pF, squared into HOLD; XWELLHOLD ties WELL to VDD and XFILTERHOLD shorts eight of the ten filter units until HOLD rises; XDELAYRESET empties the delay while disabled | The slow well and bias filters stretched start-up |
| ptat_amp | Floor current into the bias leg (four pfet_01v8 0.42/20 in series, gate on DISABLE) | The bias leg hangs on VG, and after the start's undershoot it left the tail without current |
| ptat_output | XOFF pulls VOUT to VSS while disabled | MP3's leakage into R_out held VOUT at 38 mV at ff, 125 C |
| ptat_startup | DISABLE driven from RESERVOIR (1.8 pF, an nfet_01v8_lvt follower from VDD); the supply-low detector XLOWP against XLOWN1 to 8 drives XSUPPLYOFF, which pulls ENABLE low | With EN tied to the supply DISABLE fell with it, nothing emptied the hold delay, and a restart after the supply had been at 0 V let the hold go at once |
| ptat_core | MP1 and MP2 drive VA and VB through drain strings of 26 1/2 units, mirrors 430/4.9, R_out 49 2/5 units | The three mirrors now sit equally near the edge of saturation at 1.62 V, 125 C, and follow the supply together |

### Supply range

The transfer bench prints the largest change of VOUT over 1.62 to 1.98 V at -40, 27 and 125 C (supply_error), and the corrected errors with the correction and the reading both at one end of the range.

| Corner | supply_error | Before the drain strings |
|---|---|---|
| tt, 1.8 V | 0.249 K | 1.09 K |
| ss, 1.62 V | 0.231 K | 1.01 K |
| ff, 1.98 V | 0.274 K | 1.21 K |

The earlier figures are from the first release's `signoff run` (extracted). At tt over samples 1 to 30 (3 sigma) the corrected error reads +1.84 K cold and -2.71 K hot with both the correction and the reading at 1.62 V, and +1.92 K and -2.17 K at 1.98 V, against +1.91 K and -2.25 K at 1.8 V.

### Supply steps

The linestep bench steps the supply source from 1.62 to 1.98 V and back with 1 us edges and times VOUT to within 0.3 mV of final. It also reads the start-up pull-down's gate against its source (sense_margin), which must stay positive.

| Corner | Rise (us) | Fall (us) | VOUT excursion, rise / fall (mV) | sense_margin (V) |
|---|---|---|---|---|
| tt | 17.4 | 21.4 | 554 / 513 | 0.333 |
| ss | 20.6 | 27.8 | 604 / 539 | 0.270 |
| ff | 13.8 | 14.6 | 453 / 472 | 0.233 |

The falling step is the slow one. The Miller loop holds VG to VSS during the edge, so VG rises against the supply and the bias leg, which hangs on VG, loses its current. With the bias filter at 0.8 pF the tail current followed it down, the amplifier had too little current left to slew, and VOUT took 47.7 us at ss. With the pfet_01v8_lvt 100/10 (3 to 5 pF at its bias, where the review measured it) the tail holds its current through the edge. The well filter sets the tail of the rise: at 200 kOhm WELL took 30 us to follow a 0.36 V step, and the body effect on the pair held VOUT off by up to 45 mV meanwhile.

### Start-up with the slow filters

The two filters that the supply needs (bias 1 MOhm with 3 to 5 pF, well 100 kOhm) slowed start-up at ss to 45 to 55 us. The bias filter starts from VDD at each enable, so the tail is off until it discharges. XFILTERHOLD shorts most of the filter and XWELLHOLD ties the well to VDD until HOLD rises, 19 to 28 us after ENABLE. The hold went through these versions (start-up row, -40, 27 and 125 C):

| Version | ss start-up (us) | ff start-up (us) | What went wrong |
|---|---|---|---|
| no hold | 45 to 55 | | tail off until the filter discharged |
| switch gated by the 1 MOhm, 16 pF ramp | 43 to 46 | | VBP sits only 0.72 V below VDD at ss, -40 C, so the switch let go 10 us after enable |
| ramp squared by inverters, nfet delay capacitor | 35.6 to 37.8 | | an nfet capacitor holds little charge below its threshold, so HOLD rose 8 us after ENABLE |
| pfet capacitor with its well on VSS, XDELAYRESET | 16.7 to 18.7 | 45 to 50 | after the start's undershoot VG stood near VDD and the tail current near zero; the first stage needed 20 us to slew XDRIVE's gate back |
| with a floor of L 40 in the bias leg | 14.5 to 21.9 | 34 to 38 | step overshoot 19.5 % at ff, 125 C (gain margin 4.8 dB) |
| floor L 80, delay capacitor 32 pF | 15.2 to 28.5 | 21.2 to 26.8 | tt 24.1 to 32.9 us: the hold let go while the loop still settled after the undershoot at -40 C |
| hold across eight of the ten filter units, dummy on the well switch (committed) | 20.7 to 22.9 | 20.9 to 23.6 | tt 23.6 to 26.7 us |

The figures in this table are from the schematic. On the extraction the committed circuit takes 26.2 to 29.2 us at tt and 29.6 to 34.0 us at ss (`make curves`, the slowest of five starts), and 36.2 us at the slowest crossing, fs, 1.62 V with the passives high, -40 C (`make crossings`).

With the hold released during the start's undershoot, the filter and the loop settle together slowly: VOUT then followed the filter's own settling, 3 mV off at 40 us. Leaving 200 kOhm of the filter in during the hold (about 1 us) keeps the tail current through the undershoot. The switches are small (w 2 and 1), and the well switch has a half-size dummy on HOLDB, because the charge they leave when they open disturbs VOUT (0.4 mV with a w 10 well switch). Longer or shorter delays were worse: 24 pF gave up to 35 us at tt, -40 C and 48 pF put the release itself in the window (up to 41.6 us at ss).

### Enable

EN reaches the trigger through one resistor unit with a diode clamp. The trigger's thresholds and hysteresis come from EN ramped over 1 ms up and down (enable_ramp bench); the held levels from the enable bench, each from the long-disabled state.

| Corner | Upper / lower threshold (V) | Hysteresis (V) | Settle after the upper threshold (us) | Largest crowbar current (uA) | State error, running (%) |
|---|---|---|---|---|---|
| tt | 0.780 / 0.489 | 0.291 | 26.1 | 0.53 at 0.4 VDD | 0.27 |
| ss | 0.756 / 0.419 | 0.337 | 14.9 | 0.13 at 0.5 VDD | 0.61 |
| ff | 0.803 / 0.568 | 0.235 | 21.3 | 1.41 at 0.3 VDD (off, leakage included) | 0.41 |

VOUT holds within 0.1 uV peak to peak at every level, and reads off (below 10 mV) at 0.3 and 0.4 of the supply and running at 0.5 and above. With EN low the IP drew 5.1 nA at tt, 3.8 nA at ss and 1.04 uA at ff, 125 C (supply bench, before the reservoir change; 5.6 nA at tt after it, in the CI run of the schematic), where VOUT sits at 2.1 mV through XOFF.

### Supply ripple

The ripple bench puts a 50 mV peak sine on the supply source behind its 10 Ohm, from the quiet operating point, and reads the mean of VOUT over its last 50 us against the quiet value; the psrr bench runs VOUT / VDD from 10 Hz to 10 MHz.

| Corner | Shift at 100 kHz / 1 MHz / 2 MHz (K) | VOUT ripple, peak to peak (mV) | Rejection peak | At 10 Hz |
|---|---|---|---|---|
| tt | -0.205 / +0.079 / -0.019 | 146 / 34.1 / 2.9 | +7.3 dB at 562 kHz | -59.6 dB |
| ss | -0.734 / +0.186 / -0.075 | 203 / 21.1 / 1.7 | +6.7 dB at 150 kHz | -48.5 dB |
| ff | -0.072 / +0.036 / -0.008 | 104 / 52.9 / 4.5 | +9.6 dB at 596 kHz | -62.2 dB |

The landed design read -4.6, -22.0 and -53.2 K at tt and -74 K at ss, 2 MHz (the issue's runs on the extraction). The cause, as found: the pair's gate-to-well capacitance, with the wells on VDD, coupled the ripple into VA and VB, whose impedances differ (about 5 and 16 kOhm), and the amplifier rectified the difference; the tail and the second-stage load saw the ripple across gate and source because the bias filter returned to VSS. With the wells on WELL and the filter returned to VDD the shift at 2 MHz is below 0.08 K at every corner.

The design review of the change (V1) ran the frequencies in between and found the worst shifts there, so the row now also runs at 300 and 600 kHz. On the extraction (`signoff sim signoff/gotempsense.toml ripple --corner C`) the worst shifts are -2.10 K at ss, 300 kHz, -1.21 K at tt, 300 kHz and -0.98 K at ff, 600 kHz, and the rejection peaks are +7.5, +8.0 and +10.3 dB (ss, tt, ff), with Cc at 4.93 pF. The CI run with Cc at 5.8 pF reads -2.09, -1.16 and -1.18 K and +7.3, +8.0 and +10.3 dB; the datasheet gives its whole table.

What remains is the gain from the supply to VOUT near the loop's crossover. Above the dominant pole the Miller loop holds VG to VSS, so MP1 to MP3 see the supply ripple across their VSG, and MP3 turns it into VOUT through R_out with a gain of about 5.8 (+15 dB); the loop takes only part of it out near crossover. At ss, 100 kHz VOUT carries 203 mV peak to peak, and the mean shifts by -0.73 K.

Attempts on the rejection peak and the 100 kHz shift:

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | 10 pF MIM from VG to VDD | rejection worse, phase margin 56.8 degrees | scratch runs of an earlier helper |
| 2 | the same with Rz of 7 units | phase margin 48.8 degrees | scratch runs of an earlier helper |
| 3 | 4.93 pF from VDD into DIODE, feeding the supply forward | rejection peak +2.1 / +1.2 / +4.0 dB (tt / ss / ff), 100 kHz shift -0.20 / -0.68 / -0.10 K, step overshoot 19.3 % | scratch runs of an earlier helper |
| 4 | MP3's gate behind a res_high_po filter with a pfet capacitor to VDD, bypassed until HOLD | see below; reverted | `signoff sim ... --schematic` on candidate netlists |

Attempt 4 took the rejection peak to -18.7 dB at tt with 1 MOhm, and to -2.2 / -6.4 / -9.7 dB (ss / tt / ff) with 200 kOhm, but the mean shifted the wrong way: with 200 kOhm -1.09 K at ss, 100 kHz and -0.94 K at ff, 1 MHz, and the supply step took 35 us at ss (57 us with 400 kOhm). The loop holds the mean of MP2's current at the PTAT value; under ripple the convex mirror characteristic lifts the mean current, so the loop lowers the mean VSG. MP3 on VG itself reproduces MP2's mean current. Behind a filter it sees only the lowered mean VSG and reads cold. So MP3 must see the same VSG waveform as MP1 and MP2, and the rejection can only come from VG following VDD, which the margin does not allow (design review, finding 16). The rows ripple_shift and psrr_peak stay in `signoff/pending` with these figures.

## Noise

The output noise at tt is 0.0502 K rms on the extraction (`signoff sim signoff/gotempsense.toml noise --corner tt`) and on the schematic; the first release read 0.0506 K. The `devices` bench gives the shares of the output noise power on the schematic at tt, 27 C:

| Source | Share (%) |
|---|---|
| pnps (base-current flicker noise) | 60.4 |
| nfet load mirror | 28.0 |
| input pair | 7.4 |
| R1 | 2.09 |
| degeneration units (24) | 1.55 |
| R_out | 0.12 |
| Rz | 0.001 |
| all resistors | 3.78 |
| MP1, MP2, MP3 | 0.02, 0.20, 0.09 |

The kit gives res_high_po thermal noise only. MP2's share is 2.2 times MP3's in power, 1.49 times in amplitude, as the design review expected.

## Model

`model/` holds the Python model of error and noise, and `model/bench.py` its sign-off bench (`model` in `signoff/include/benches.toml`). The bench simulates the blocks alone at the corner through the header and netlist that signoff hands it, and reads node voltages and supply currents only:

- the core with its mirrors held off and equal test currents forced into VA and VB, which gives VBE of Q1 and of the eight Q2 units against current and R1 from the slope of VB - V(EMITTER2);
- the core and the output mirror on one bench gate source swept at each temperature, which gives the currents of MP1, MP2 and MP3 against VG, and the output resistor from a test current into VOUT with MP3 off;
- the amplifier in a unity-gain bench servo that holds its output at the running VG, which gives its input offset VA - VB against temperature;
- the noise of the core (VA - VB, referred to VG), of the output block (own, and its gain from VG) and of the amplifier (input-referred), at the corner's temperature.

The model then solves the loop at each temperature, I2 R1 = VBE1(a I2) - VBE8(I2) - Vos, and writes VOUT = m (R_out / R1) (delta VBE - Vos) with the mirror ratios a = I1/I2 and m = I3/I2 read at the gate voltage where MP2 carries I2. Its output noise density is the gate noise (the amplifier's input noise over the core's gain and the core's own noise referred to VG) through the output block's gain, plus the output block's own noise; it holds below the loop's crossover. The bench then runs the whole circuit's transfer and prints `agreement`, the largest difference of VOUT, read at 3.00 mV/K, from -40 to 125 C.

At tt the bench also draws 30 mismatch samples of the blocks and predicts the spread of the corrected error, in all and term by term (offset, pnp, mirrors, resistors), by running the model on each sample. `make model-records` does the same with 300 samples for the records. The core and output deck takes seeds 200001 on and the amplifier's deck 100001 on. A first records run gave the core and output deck seeds 1 to 300, the seeds of the transfer bench's samples. That deck draws the core first, as the whole circuit does, so it repeated the transistor run's core draws: the review correlated model sample k with sign-off transfer sample k over samples 1 to 30 and found 0.62 at 125 C and 0.49 at -40 C. Its band, within 0.05 K of the transistors' at both ends, was no independent prediction. With the seeds moved, the same correlation against the 300 samples of `make mismatch` is 0.04 and 0.05, within its standard error of 0.06.

Figures of the model bench on the present circuit (`signoff sim signoff/gotempsense.toml model --corner C`, block benches and whole circuit with the core and amplifier extracted), no mismatch:

| Corner | Agreement (K) | Model slope (mV/K) | Transistor slope (mV/K) | Model noise (K rms) |
|---|---|---|---|---|
| tt | 0.0004 | 2.9987 | 2.9986 | 0.0502 |
| ss | 0.0014 | 2.9922 | 2.9922 | 0.0509 |
| ff | 0.0035 | 3.0083 | 3.0084 | 0.0496 |

The agreement at tt was 0.003 K before the amplifier's servo deck got the tight tolerances of the others. With 300 block samples (`make model-records`) the model predicts sigma 0.48 K at -40 C and 0.84 K at 125 C, against 0.44 K and 0.76 K from the transistors' 300 samples of `make mismatch`: about 10 % high, twice the sampling error, so the model is slightly pessimistic on this circuit.

The locked row allows 0.2 K. A model that dropped the amplifier's offset would still read 0.19 K at ff (review runs: 0.32 K at tt, 0.47 K at ss), so the project holds its own row `model_agreement_margin` at 0.05 K. The planted slip `short_output_string` (the output string two units short) is caught twice: by the slope row on the transistors and by the project row `model_slope` on the model's slope, which the block benches move with it (2.87 mV/K at ss in a review run on a patched copy).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The draft start-up leg carried the second stage's current and held VG. | Its single long nfet sink took more than its replica delivered. | Replica and sink resized; later replaced (below). |
| The loop bench read a negative loop gain below a few Hz for the draft amplifier, although the loop settled in a transient. | The bias leg hangs on VG, so the second-stage load and the tail follow VG, and the tail path gave the output a negative conductance. | One resistor unit under the tail makes the tail current grow slower than the load current, so the DC loop gain is positive at every corner. |
| With a 10 Ohm supply the double injection read nonsense below about 100 Hz. | The bias leg's current flows through the supply impedance into the mirrors' sources, a second loop that does not pass the injection point. | The loop bench feeds the supply through 0.1 Ohm. The start-up and supply benches keep 10 Ohm. |
| The model bench's first deck held the amplifier in its servo beside the core and output sweeps and ran for over ten minutes without finishing. | Every point of the 15,000-point gate sweep solved the amplifier and its servo again, each with gmin stepping. | The amplifier and its servo run in a deck of their own, 34 points against temperature. |
| The model missed the transistors by 9.4 K at ss, 125 C. | R_out was fitted over test currents up to 10 uA, which lift VOUT above the 1.62 V supply, where MP3's drain junction conducts. | R_out is fitted only where VOUT stays 0.3 V below the supply; a test with a clamped VOUT holds it. |
| The draft mirror unit (32/8 on 4 units) left saturation at 1.62 V and 125 C (ss linearity 1.44 K). | Too much VDSAT and drop for 0.43 V of headroom. | 430/6 in weak inversion on 8 units. |
| Ten degeneration units gave 0.4 to 0.8 K of linearity at ss, 1.62 V. | MP3 out of headroom at 125 C. | Eight units. |
| Error figures moved by up to 0.15 K between equivalent netlists. | ngspice's default reltol of 1e-3 on a quantity read to 0.01 %. | The transfer and noise benches set reltol 1e-6 and vntol 1e-9. |
| The first full sign-off run could not find an operating point at ss. | An nfet_01v8 at W 0.42 um and L 20 um in the start-up (its model bin gives Pclm < 0 at ss). | Long devices use W 0.6 um. |
| The start-up leg drew 0.96 uA once running. | A three-device sink. | A 16-device stack, 124 to 502 nA over corners. |
| An inverter driving an nfet pull-down drew 6.6 uA of shoot-through or oscillated. | The inverter sat mid-rail while the loop came up. | A pfet pull-down gated directly by the sense node. |
| The pull-down stopped VG at 0.92 V at ss, -40 C. | Body effect with its well on VDD. | Well tied to VG, device widened to 16/0.35. |
| The amplifier had 19 to 28 degrees of margin. | The second-stage load followed VG through the bias leg and acted as a diode load. | A 1 MOhm filter on VBP. |
| Shorting Rz did not move the margin below 55 degrees. | Second-stage gm too high. | Rz sized to cancel the VG pole; the shorted case now fails at every corner. |
| Systematic offset of 0.12 to 0.27 mV. | Threshold difference between the load at L 2 and the second stage at L 12. | Load 160/16, second stage at L 4 and 0.8 of the load's current density. |
| A 2 MOhm, 6 pF bias filter stretched start-up to 63 us. | Slow bias after enable. | 1 MOhm with 0.8 pF. |
| Start-up missed 40 us at ss (43 to 54 us after re-enable and from the long-disabled state). | With EN low Cc rests at the full supply. When VG drops at enable, the first stage's starved tail recharges it at about 0.02 V/us. | XPRESET holds MILLER at VDD while EN is low. |
| With the preset in place the IP drew 8.3 uA with EN low. | The preset's current ran through Rz into STAGE1. | XNULLSWITCH opens Rz from STAGE1 while EN is low. A project row bounds the disabled current at tt to 100 nA. With the present pair, shorting the switch gives 5 uA (scratch `signoff sim ... supply`). |
| The disabled current at ff, 125 C was 6.8 uA. | The start-up pull-down (lvt, L 0.35) leaks about 5 uA with gate, source and well at VDD. | A foot switch (XMFOOT) opens its path while EN is low. |
| The error at 125 C after correction missed the limit (3.86 K on the sign-off samples). | A +0.58 K mean with no mismatch, on top of the pnp XTI spread and the offset. | Mirror L 4.5 for a zero hot mean, pair grown for offset (attempts above). |
| The first mismatch decomposition put 0.11 K of hot spread on the three regular pfet switches. | The kit's res_high_po head mismatch has a switch of its own, which the scratch runner left on in every group. | A group for the heads, and the switches in a group of their own. |
| Growing the pair to 768/8 took the ss start-up to 36.2 us and the fs, 1.98 V linearity to 0.52 K. | The pair's wells on TAIL (see above). | Wells on VDD, pair 1536/4, Rz 145 kOhm. |
| Doubling the load mirror (320/16) to cut its offset share broke the loop (the DC loop gain turned negative at ff) and slowed start-up to 42 us even with the wells on VDD. | The DIODE node's capacitance doubles and the second stage no longer matches the load's VGS. | Not kept; the load stays 160/16. |
| Driving the tail from the unfiltered VBP sped start-up but cut the margin to 43 degrees. | The tail then follows VG at loop frequencies. | Not kept; the tail stays on the filtered bias. |
| The amplifier grew to 59,789 um2 with the larger pair, against 50,000 um2. | The Miller capacitor sat on its own. | It now sits over the nfet rows, wired below it in met1 and met2 (42,702 um2). |
| Magic counted about 4.5 % of Cc a second time, as wiring between VG and MILLER. | It applies the met4-over-met3 overlap rule inside the MIM when the top plate is a full met4 sheet. | The top plate is contacted by a 1 um met4 strap along one edge; 16 fF remain. |
| The analog configurations failed their rows while the three other blocks were listed as cells without layout. | A row in a configuration of kind analog wants every listed cell drawn. | Each lists its drawn block alone and brings the others in with `[spice] include`. |
| A layout key with `parasitics = "c"` under `[library]` failed every run of `signoff/gotempsense.toml`. | It applied to the two blocks that have no layout. | The key sits in each drawn block's `[[cell]]` table. |
| The offset test stopped with 'could not find a valid modelname' on the 64-finger pair. | Plain ngspice bins a multi-finger device on its whole W unless the kit's hsa compatibility mode is set, as signoff sets it. | The test writes a start-up file with `ngbehavior=hsa`. |
| The ripple shift reached -48 K at tt, 2 MHz and -74 K at ss. | The pair's gate-to-well capacitance on VDD coupled ripple into VA and VB, whose impedances differ, and the tail and XSOURCE saw the ripple across gate and source through a filter returned to VSS. | Wells on WELL, filter returned to VDD (Supply ripple above). |
| The falling supply step took 47.7 us at ss. | VG rose against the supply during the edge, the bias leg lost its current, and the 0.8 pF filter let the tail current follow it. | Filter capacitor pfet_01v8_lvt 100/10, 3 to 5 pF at its bias. |
| VOUT stayed up to 45 mV off for 30 us after a rising step. | The 200 kOhm well filter was slow, and the body effect moved the pair. | 100 kOhm. |
| Start-up at ss took 45 to 55 us with the slow filters. | The bias filter starts from VDD at each enable, which leaves the tail off. | The hold (Start-up with the slow filters above). |
| A hold switch gated by the delay's RC ramp let go 10 us after enable at ss, -40 C. | It passes VBP, only 0.72 V below VDD there. | Two inverters square the ramp into HOLD. |
| HOLD rose 8 us after ENABLE at ss, -40 C. | The nfet delay capacitor holds little charge below its threshold. | A pfet capacitor with its well on VSS, in accumulation from 0 V up. |
| The re-enabled start took 33 us at ss, 125 C. | 50 us off left the delay a third charged. | XDELAYRESET empties it on DISABLE; ptat_amp gained the DISABLE port. |
| The ff start-up took 45 to 50 us. | After the start's undershoot VG stood near VDD, the bias leg that hangs on it carried almost nothing, and the first stage slewed XDRIVE's gate back at a few nA. | A floor current in the bias leg, L 80 (L 40 cost 4 dB of gain margin at ff, 125 C). |
| With EN low VOUT sat at 38 mV at ff, 125 C (the enable state row read 97 %). | MP3 leaks about 0.2 uA into R_out. | XOFF pulls VOUT to VSS on DISABLE (2.1 mV left). |
| The start-up and loop benches passed a dead trigger. | Their EN source was named enable, the net of the blocks' internal ENABLE, so the ideal source drove ENABLE directly. | The bench source is enable_source. |
| The ripple bench's drift figure read -8 K at 100 kHz while the shift was steady. | Its two halves held 2.5 periods each. | Two 20 us windows, whole periods at every ripple frequency, and a test at 100 kHz. |
| An inverter of regular pfet_01v8 devices switched near 0.6 V at ss, -40 C, whatever its sizes. | The regular pfet's threshold there is about 1.1 V (a 1/1 device holds only 3 uA at VSG 1.3 V). | Noted; the delay's threshold is set with that in view. |
| The first CI run of the redesign failed the step overshoot row with 18.5 % at ff, 125 C on the extraction (14.2 % on the schematic), and `make crossings` read 18.0 % at fs, 1.98 V with the passives low. | The bias floor raises the amplifier's current hot, and with it the crossover, which cost about 1.2 dB of gain margin (design review, V3). | Cc from 4.93 to 5.8 pF (59 by 49.5 um, so that the bias row above it stays where it was): 11.2 % at ff, 125 C and 69.3 degrees on the extraction, 10.6 % at that crossing. With Rz shorted the margin still falls to 44.6 degrees at ff, 125 C (schematic). |
| A restart with EN tied to the supply, after 20 or 200 us at 0 V, took 42.3 us at ss, -40 C and 43.0 us at ss, 27 C (`signoff sim signoff/gotempsense.toml startup --corner ss`, extracted). The bench had ramped the supply only once, from 0 V everywhere. | DISABLE fell with the supply, so XDELAYRESET never emptied the 32 pF delay (1.34 V left after 20 us at 0 V), and its charge held ENABLE near 0.5 V through the delay resistor. HOLD was high from the start of the next ramp, and the bias filter's slow tail held VOUT off. | DISABLE is driven from a reservoir, and a detector powered from it pulls ENABLE low when VDD falls. A first version, with XINVP on the reservoir and a pfet raising DISABLE directly, met the bench (31.3 us at ss, -40 C) but a review with scratch decks found supply falls of 10 to 300 us still restarting in 41 to 45 us (ss and fs, 1.62 V, -40 and 27 C), and 41.7 us after 2 us at 0 V at fs, 1.62 V, passives high, -40 C: XINVN, its gate held up by ENABLE, drained the reservoir before DISABLE rose. With the detector (scratch runs, one copy of the bench's stimulus, extracted core and amplifier) these cases restart in 29.3 to 33.4 us, against first starts of 28.9 to 33.2 us, and tt with 100 us and 1 ms falls in 24.5 and 24.6 us (first start 24.2 us). A 1 us fall straight into the ramp, with no time at 0 V, leaves the delay charged and restarts in 36.7 us at ss, -40 C. At ff, 125 C a 100 us or 1 ms fall still trips late, leaves 0.24 to 0.46 V on the delay, and restarts in 15.8 to 15.9 us (first start 18.5 us). A supply-low detector inside ptat_amp gave 20.4 us on the bench's case but needed a new n-well in the drawn amplifier, which has 167 um2 of its budget left. |
| With the detector, a supply falling over 100 us at ff, 125 C still restarted in 35.2 us with the delay charged, and the detector never tripped (scratch run). | At ff, 125 C the short lvt devices on the reservoir (XINVP w 1, l 0.5 and the follower) conducted nA to tens of nA at a VSG of 0.1 V, so the reservoir followed the falling supply down instead of staying above it. | XINVP at L 10, the follower at L 4 and the detector's pull-down as eight L 20 devices in series: the detector trips at about 0.7 V there, and the restart takes 15.8 us (first start 18.5 us), with 0.46 V left on the delay (scratch runs). |
| The start-up bench with a copy of the IP for each power cycle took 9 min 50 s a run at ss, against 84 s before, which would have taken CI past 30 minutes. | Four copies simulated for 731 us at a 20 ns step. A 50 ns step moved the long-disabled start by 0.55 us at ss, -40 C, so the step stays. | The first copy also carries the 20 us cycle, its 50 nA step into VB ending at 300 us: three copies, about 6 min a run, and CI takes 28 minutes. |
Tries on the ss start-up before the Miller preset, each at ss, -40 C: a 1.5 times larger tail gave 39.8 us but cut the margin at ff, 125 C to 58.9 degrees and the gain margin to 6.9 dB; a faster bias filter gave 47.6 us; a shorter second-stage device gave no gain.

## Review runs

These runs were made once, at tt with the schematic of the first cut, as the first design review asked.

| Run | Result |
|---|---|
| W0p68L0p68 pnp units in place of W3p40L3p40 | slope 3.81 mV/K, linearity 2.31 K, errors after correction -5.95 K at -40 C and +17.99 K at 125 C. Back on W3p40L3p40: 2.9993 mV/K, 0.276 K. |
| MP3's L doubled to 12 um, W kept | slope 2.62 mV/K; the error after correction moves -3.61 K cold and +8.17 K hot (the unit no longer matches MP2). |
| MP3 at 860/12 (same W/L) | the error after correction moves -1.49 K cold and +2.22 K hot, which is the channel-length effect alone. |

## Crossings

`make crossings` runs the transfer, loop and start-up benches at the crossings of the ranges through a configuration that it writes from `signoff/gotempsense.toml` and the corners in `tools/crossings_corners.toml`: ff at 1.62 V, tt, ff and ss with the passives turned the other way, and sf and fs at 1.62 V and 1.98 V with the passives high and low. At sf and fs it also runs the ripple, psrr, linestep, enable and enable_ramp benches. The record below is from one run on the committed circuit (`make crossings JOBS=4`, about 55 minutes beside other runs), with the core and the amplifier extracted.

| Crossing | Slope (mV/K) | Linearity (K) | supply_error (K) | Least phase margin (deg) | Longest start-up (us) | Largest step overshoot (%) |
|---|---|---|---|---|---|---|
| ff, 1.62 V, res and cap low | 3.0089 | 0.189 | 0.274 | 62.2 | 25.4 | 14.5 |
| tt, 1.8 V, res and cap high | 2.9916 | 0.246 | 0.244 | 73.4 | 33.1 | 7.1 |
| tt, 1.8 V, res and cap low | 3.0080 | 0.279 | 0.260 | 61.9 | 32.9 | 15.7 |
| ff, 1.98 V, res and cap high | 2.9924 | 0.264 | 0.256 | 71.4 | 32.7 | 11.3 |
| ss, 1.62 V, res and cap low | 3.0094 | 0.206 | 0.245 | 62.4 | 26.1 | 12.8 |
| sf, 1.62 V, res and cap high | 2.9871 | 0.180 | 0.216 | 74.3 | 31.5 | 5.5 |
| sf, 1.62 V, res and cap low | 3.0029 | 0.201 | 0.227 | 62.8 | 25.7 | 12.3 |
| sf, 1.98 V, res and cap high | 2.9871 | 0.277 | 0.216 | 73.5 | 30.8 | 7.7 |
| sf, 1.98 V, res and cap low | 3.0025 | 0.324 | 0.227 | 62.3 | 33.3 | 15.7 |
| fs, 1.62 V, res and cap high | 2.9963 | 0.159 | 0.268 | 73.9 | 36.2 | 5.7 |
| fs, 1.62 V, res and cap low | 3.0133 | 0.184 | 0.291 | 62.0 | 27.8 | 14.4 |
| fs, 1.98 V, res and cap high | 2.9960 | 0.281 | 0.268 | 72.2 | 34.4 | 9.8 |
| fs, 1.98 V, res and cap low | 3.0126 | 0.320 | 0.291 | 61.0 | 26.1 | 18.0 |

| Crossing | Largest ripple shift (K) | Rejection peak (dB) | Supply step (us) | sense_margin (V) | EN thresholds, lower / upper (V) | EN ramp settle (us) |
|---|---|---|---|---|---|---|
| sf, 1.62 V, res and cap high | -1.27 | +7.0 | 28.5 | 0.384 | 0.412 / 0.658 | 30.0 |
| sf, 1.62 V, res and cap low | -1.03 | +9.0 | 20.3 | 0.474 | 0.412 / 0.658 | 22.9 |
| sf, 1.98 V, res and cap high | -1.42 | +7.4 | 28.5 | 0.384 | 0.497 / 0.771 | 29.8 |
| sf, 1.98 V, res and cap low | -1.51 | +8.9 | 20.3 | 0.474 | 0.497 / 0.771 | 24.0 |
| fs, 1.62 V, res and cap high | +1.24 | +7.1 | 27.6 | 0.147 | 0.478 / 0.787 | 33.9 |
| fs, 1.62 V, res and cap low | +1.85 | +9.0 | 19.5 | 0.221 | 0.478 / 0.786 | 26.0 |
| fs, 1.98 V, res and cap high | -1.10 | +7.6 | 27.6 | 0.147 | 0.571 / 0.909 | 33.1 |
| fs, 1.98 V, res and cap low | -1.35 | +9.1 | 19.5 | 0.221 | 0.570 / 0.909 | 25.2 |

No bench failed. Besides the ripple and rejection rows, which miss at every corner (Supply ripple above), one row missed: the project's step overshoot of VG, 18.0 % against 16 % at fs, 1.98 V with the passives low, 125 C, where the phase margin is also least (61.0 degrees). The bias floor raises the amplifier's current hot and costs about 1.2 dB of gain margin there (design review, V3); without it the same case reads 13.3 % but the tt start-up at -40 C takes 45 us, and a floor that runs only during the hold put its own release into the start (42 us at ss). This record was made with Cc at 4.93 pF. Cc is now 5.8 pF, and the start-up bench alone at that crossing reads 10.6 % and 26.0 us (`signoff sim build/crossings.toml startup --corner fs_high_supply_passives_low`); the other benches were not run again at the crossings. The enable bench held VOUT off or within 3 % at every level and crossing, and the longest start-up, 36.2 us, is at fs, 1.62 V with the passives high (-40 C). The first release's record of this target, on the mirrors at L 4.5 without drain strings, read supply changes of 0.98 to 1.28 K; the drain strings bring them to 0.22 to 0.29 K.

The supply bench is not among the crossing benches. A later review run of it (`signoff sim` on a scratch configuration with the crossings' corners, extracted) read a disabled current of 2454 nA at fs, 1.98 V with the passives low and 125 C, over the project's 2 uA row for every corner, with the start-up block before and after the reservoir change alike (2453.9 nA before). At that crossing's 27 C it reads 38.9 nA, and at sf, 1.98 V, passives low 26.9 nA at 125 C. The case is recorded here and not yet worked.

## Open

The rows ripple_shift and psrr_peak stay in `signoff/pending` after four recorded attempts (Supply ripple above). The rejection needs VG to follow VDD above the loop's dominant pole, which a VG-to-VDD capacitance gives only at the cost of the phase margin (design review, finding 16), and a filter on MP3's gate alone shifts the mean. A second stage referenced to VDD would hold VG to VDD at high frequencies, but the specification keeps the NMOS common-source second stage.

The first release's supply dependence of the corrected error (R9) is mostly closed by the drain strings: with no mismatch at tt the error at 125 C is -0.35 K at 1.62 V, +0.06 K at 1.8 V and +0.14 K at 1.98 V (`signoff sim ... transfer --corner tt --schematic`).

The stretch rows stay out of reach. The pnp XTI spread alone is 3 x 0.65 K = 1.95 K at 125 C, against 2.0 K, and the pnp base-current flicker noise is 60 % of the output noise power (0.039 K of 0.051 K), against 0.04 K.

VOUT rises close to VDD for a few microseconds at each start, because the start-up leg pulls VG low. The start-up bench prints it as overshoot.
