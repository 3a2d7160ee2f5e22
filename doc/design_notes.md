# Design notes

These notes keep the reasons behind the sizes of gotempsense, the failures met on the way, and the runs that the design reviews asked for. Each figure names its run and says whether it comes from the schematic (transistors with estimated wire loads) or from the extracted layout of the core and the amplifier (ptat_startup and ptat_output stay schematic there). Runs named `signoff sim` or `signoff run`, `make mismatch` and `make crossings` are commands on the committed circuit. Figures called scratch runs come from decks and scripts run while sizing (DC temperature sweeps, mismatch groups switched one at a time, transients), which are not kept in the repository.

## Present design

The blocks were sized from the gm/ID tables of `make gmid` (build/gmid/CORNER/gmid_table.txt).

| Block | Sizing |
|---|---|
| ptat_core, ptat_output | MP1 to MP3 are pfet_01v8_lvt 430/4.5 in 8 fingers of 53.75 um, in weak inversion (gm/ID about 17 at 27 C), each on 8 res_high_po units (28.7 kOhm, 0.14 V at 27 C). R1 is 3 units, R_out 49 5/6 units of the same 0.69 x 6.5 um segment. |
| ptat_amp | Pair 1536/4 in 64 fingers (6,144 um2 each), wells on VDD, on a 2.3 uA tail. nfet load 160/16, second stage 226/4 against 80/4 at 5 uA, Cc 4.93 pF (49.5 um MIM) with Rz 145 kOhm (5 units of 0.35 x 28 um). The bias leg is a quarter copy of the mirror unit and reaches the tail and the second-stage load through a 1 MOhm filter. While EN is low a switch holds the far plate of Cc at VDD and another opens Rz from STAGE1. |
| ptat_startup | A 4/1 replica on VG against a 16-device weak sink switched by EN, pulling VG down through a pfet_01v8_lvt 16/0.35 whose well sits on VG, with a foot switch that opens it while EN is low. |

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

Run once on the committed circuit (37 minutes with 5 parallel runs):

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
| ptat_core | MP1 and MP2 in one n-well row of 8 + 8 fingers, islands D ABBAABBA D, with tap strips between islands for LU.3; 21 resistor units in one row, D ABBAABBA RRR ABBAABBA D, so the two degeneration strings share a centroid with R1 in the middle; the 3 by 3 pnp array with Q1 in the middle, the eight Q2 emitters joined by a symmetric met1 ring | 9,132 um2 |
| ptat_amp | two rows of the input pair (ABBA and BAAB, 64 + 2 gates each), the load mirror in two interleaved nfet rows with dummies, the second stage and switches beside it, the Miller capacitor over the nfet rows, the bias pfets and the resistor column at the right | 42,702 um2 |

Both pass DRC (KLayout and Magic's full rules), LVS and extraction (capacitance only) in `signoff run signoff/ptat_core.toml` and `signoff/ptat_amp.toml`. Extracted wiring at the nets that matter (`signoff extract`): VG 191 fF in the core and 199 fF in the amplifier, VA and VB 77 fF in the core, TAIL 635 fF and VB 478 fF in the amplifier. Against the schematic configuration's run, the extraction moved the worst phase margin from 64.1 to 62.8 degrees (ff, -40 C) and the slope by at most 0.0002 mV/K.

## Supply sensitivity

The transfer bench repeats its temperature sweep at 1.62 V and 1.98 V and prints the change of VOUT over the 0.36 V range, as %/V of VOUT at the corner's supply, at -40, 27 and 125 C, and the largest change over the range in kelvin (supply_error). From `signoff run signoff/gotempsense.toml` (extracted core and amplifier):

| Corner | -40 C (%/V) | 27 C (%/V) | 125 C (%/V) | Largest change (K) |
|---|---|---|---|---|
| tt, 1.8 V | 0.149 | 0.155 | 0.757 | 1.09 |
| ss, 1.62 V | 0.160 | 0.159 | 0.707 | 1.01 |
| ff, 1.98 V | 0.143 | 0.153 | 0.837 | 1.21 |

The hot figure is not linear in the supply. At tt and 125 C, VOUT moves 2.61 mV from 1.62 V to 1.80 V and 0.66 mV from 1.80 V to 1.98 V: at the low supply MP3 sits near the edge of saturation (0.154 V of VSD - VDSAT at ss, 1.62 V, from the devices bench), where its output conductance rises. Shorter mirrors for the mean error made it larger (0.60 %/V at tt, 125 C with L 6, scratch run on the schematic). No row of the specification bounds it.

## Noise

From `signoff run signoff/gotempsense.toml` (extracted) the output noise at tt is 0.0506 K rms, and from `signoff/gotempsense_schematic.toml` 0.0506 K. The `devices` bench gives the shares of the output noise power on the schematic at tt, 27 C:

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

Figures of the model bench in `signoff run signoff/gotempsense.toml` (block benches and whole circuit with the core and amplifier extracted) and `signoff run signoff/gotempsense_schematic.toml` (all schematic), no mismatch:

| Corner | Agreement, extracted / schematic (K) | Model slope (mV/K) | Transistor slope (mV/K) | Model noise (K rms) |
|---|---|---|---|---|
| tt | 0.0005 / 0.0005 | 3.0003 | 3.0003 | 0.0506 |
| ss | 0.0022 / 0.0022 | 2.9844 | 2.9844 | 0.0512 |
| ff | 0.0056 / 0.0056 | 3.0120 | 3.0120 | 0.0502 |

The noise bench of the same run gives 0.0506 K at tt. The agreement at tt was 0.003 K before the amplifier's servo deck got the tight tolerances of the others. With 300 block samples (`make model-records`) the model predicts sigma 0.48 K at -40 C and 0.82 K at 125 C, against 0.46 K and 0.79 K from the transistors' 300 samples of `make mismatch`.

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

Tries on the ss start-up before the Miller preset, each at ss, -40 C: a 1.5 times larger tail gave 39.8 us but cut the margin at ff, 125 C to 58.9 degrees and the gain margin to 6.9 dB; a faster bias filter gave 47.6 us; a shorter second-stage device gave no gain.

## Review runs

These runs were made once, at tt with the schematic of the first cut, as the first design review asked.

| Run | Result |
|---|---|
| W0p68L0p68 pnp units in place of W3p40L3p40 | slope 3.81 mV/K, linearity 2.31 K, errors after correction -5.95 K at -40 C and +17.99 K at 125 C. Back on W3p40L3p40: 2.9993 mV/K, 0.276 K. |
| MP3's L doubled to 12 um, W kept | slope 2.62 mV/K; the error after correction moves -3.61 K cold and +8.17 K hot (the unit no longer matches MP2). |
| MP3 at 860/12 (same W/L) | the error after correction moves -1.49 K cold and +2.22 K hot, which is the channel-length effect alone. |

## Crossings

`make crossings` runs the transfer, loop and start-up benches at the crossings of the ranges through a configuration that it writes from `signoff/gotempsense.toml` and the corners in `tools/crossings_corners.toml`: ff at 1.62 V, tt, ff and ss with the passives turned the other way, and sf and fs at 1.62 V and 1.98 V with the passives high and low. The record below is from one run on the committed circuit, with the core and the amplifier extracted.

| Crossing | Slope (mV/K) | Linearity (K) | Largest supply change (K) | Least phase margin (deg) | Longest settle time (us) | Largest step overshoot (%) |
|---|---|---|---|---|---|---|
| ff, 1.62 V, res and cap low | 2.9987 | 0.198 | 1.21 | 61.4 | 16.4 | 14.3 |
| tt, 1.8 V, res and cap high | 2.9931 | 0.272 | 1.04 | 70.7 | 23.3 | 7.4 |
| tt, 1.8 V, res and cap low | 3.0099 | 0.302 | 1.17 | 61.3 | 16.2 | 14.5 |
| ff, 1.98 V, res and cap high | 2.9955 | 0.288 | 1.06 | 72.3 | 23.1 | 6.6 |
| ss, 1.62 V, res and cap low | 3.0005 | 0.171 | 1.14 | 60.0 | 17.2 | 15.6 |
| sf, 1.62 V, res and cap high | 2.9801 | 0.162 | 0.98 | 69.5 | 24.6 | 8.2 |
| sf, 1.62 V, res and cap low | 2.9949 | 0.173 | 1.09 | 60.4 | 18.0 | 15.3 |
| sf, 1.98 V, res and cap high | 2.9906 | 0.307 | 0.98 | 70.8 | 24.1 | 7.5 |
| sf, 1.98 V, res and cap low | 3.0065 | 0.341 | 1.09 | 61.3 | 18.9 | 14.6 |
| fs, 1.62 V, res and cap high | 2.9868 | 0.166 | 1.12 | 70.7 | 22.8 | 7.3 |
| fs, 1.62 V, res and cap low | 3.0021 | 0.223 | 1.28 | 61.4 | 16.0 | 14.2 |
| fs, 1.98 V, res and cap high | 2.9992 | 0.306 | 1.12 | 72.1 | 22.9 | 6.7 |
| fs, 1.98 V, res and cap low | 3.0163 | 0.343 | 1.28 | 62.7 | 17.9 | 13.3 |

No row missed and no bench failed. The closest are the step overshoot of VG, 15.6 % against the project's 16 % at ss, 1.62 V with the passives low (-40 C), where the phase margin is also least (60.0 degrees), and the linearity of 0.343 K at fs, 1.98 V with the passives low. The same run of the first pair (768/8 with its wells on TAIL, schematic) missed linearity at fs, 1.98 V with 0.504 and 0.523 K; that case is why the wells moved (see above).

## Open

The corrected error at 125 C depends on the supply through MP3's headroom: with no mismatch at tt it is -0.69 K at 1.62 V, +0.05 K at 1.8 V and +0.17 K at 1.98 V (scratch runs on the schematic), and a review run put mean - 3 sigma over 300 samples at -3.15 K at 1.62 V. The locked error rows are judged at 1.8 V. Scratch runs with fewer degeneration units show the way out and its price:

| Degeneration units, mirror L | Error at 125 C, 1.62 / 1.8 / 1.98 V (K) | Error at -40 C, 1.8 V (K) | Phase margin at ff (deg) |
|---|---|---|---|
| 8, L 4.5 (committed) | -0.69 / +0.05 / +0.17 | +0.65 | 64.3 to 66.0 |
| 6, L 4.5 | -0.84 / -0.33 / -0.23 | +0.96 | not run |
| 6, L 6 | -0.09 / +0.33 / +0.41 | +0.47 | not run |
| 5, L 5.5 | -0.45 / -0.06 / +0.02 | +0.77 | not run |
| 4, L 6 | -0.45 / -0.13 / -0.06 | +0.82 | not run |
| 4, L 6.5 | -0.24 / +0.06 / +0.13 | +0.68 | 46.1 to 49.2 |

Less degeneration raises the mirrors' transconductance seen from VG, so the loop needs new compensation (its step overshoot reached 31 % at ff), and the mirror drift grows. That is left for a later change.

The stretch rows stay out of reach. The pnp XTI spread alone is 3 x 0.65 K = 1.95 K at 125 C, against 2.0 K, and the pnp base-current flicker noise is 60 % of the output noise power (0.039 K of 0.051 K), against 0.04 K.

VOUT rises close to VDD for a few microseconds at each start, because the start-up leg pulls VG low. The start-up bench prints it as overshoot.

With EN low the IP draws 5.7 nA at tt (`signoff run signoff/gotempsense.toml`) and 1.08 uA at ff, 125 C (`signoff sim ... supply --corner ff`, schematic), where the large lvt mirrors and the pair, whose wells now sit on VDD, leak. Only the tt figure is bounded, by the project's own row.
