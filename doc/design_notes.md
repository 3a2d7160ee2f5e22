# Design notes

These notes keep the reasons behind the first cut of gotempsense, the failures met while sizing it, and the runs that the design review asked for. Every figure here is from the schematic (transistors with estimated wire loads, no layout) with the kit's combined models. Figures that name a `signoff sim` bench, `make crossings` or the CI run come from those commands on the committed circuit. The figures in the failures table, the review runs and the drift and VG load figures come from scratch testbenches run while sizing (DC temperature sweeps, transients and AC runs of the top cell), which are not kept in the repository.

## First cut

The four blocks were sized from the gm/ID tables of `make gmid` (build/gmid/CORNER/gmid_table.txt).

| Block | Sizing |
|---|---|
| ptat_core, ptat_output | MP1 to MP3 are pfet_01v8_lvt 430/6 in weak inversion (gm/ID 17 at 27 C), each on 8 res_high_po units (28.7 kOhm, 0.14 V at 27 C). R1 is 3 units, R_out 49.5 units. |
| ptat_amp | Pair 640/6 (3,840 um2 each) on a 2.3 uA tail, nfet load 160/16, second stage 226/4 against 80/4 at 5 uA, Cc 4.93 pF with Rz 116 kOhm. The bias leg is a quarter copy of the mirror unit and reaches the tail and second-stage load through a 1 MOhm filter. While EN is low a switch holds the far plate of Cc at VDD and another opens Rz from STAGE1. |
| ptat_startup | A 4/1 replica on VG against a 16-device weak sink switched by EN, pulling VG down through a pfet_01v8_lvt 16/0.35 whose well sits on VG, with a foot switch that opens it while EN is low. |

The mirror unit is set by three needs together. L 6 gives the channel-length modulation that offsets the pnp's curvature, W/L near 70 with 8 units of degeneration holds MP3 in saturation at ss, 1.62 V, 125 C, and the area keeps the mirror drift near 0.15 K sigma. That puts 7,740 um2 of gate on VG (14 pF measured by AC at VG), about five times the plan's allowance, so the amplifier was redesigned against it.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The draft start-up leg carried the second stage's current and held VG. | Its single long nfet sink took more than its replica delivered. | Replica and sink resized; later replaced (below). |
| The loop bench read a negative loop gain below a few Hz for the draft amplifier, although the loop settled in a transient. | The bias leg hangs on VG, so the second-stage load and the tail follow VG, and the tail path gave the output a negative conductance. | One resistor unit under the tail makes the tail current grow slower than the load current, so the DC loop gain is positive at every corner. |
| With a 10 Ohm supply the double injection read nonsense below about 100 Hz. | The bias leg's current flows through the supply impedance into the mirrors' sources, a second loop that does not pass the injection point. | The loop bench feeds the supply through 0.1 Ohm. The start-up and supply benches keep 10 Ohm. |
| The draft mirror unit (32/8 on 4 units) left saturation at 1.62 V and 125 C (ss linearity 1.44 K). | Too much VDSAT and drop for 0.43 V of headroom. | 430/6 in weak inversion on 8 units. |
| An L 4 mirror gave +0.9 K at -40 C after correction. | Too much channel-length modulation when cold. | L 6. |
| Ten degeneration units gave 0.4 to 0.8 K of linearity at ss, 1.62 V. | MP3 out of headroom at 125 C. | Eight units. |
| Error figures moved by up to 0.15 K between equivalent netlists. | ngspice's default reltol of 1e-3 on a quantity read to 0.01 %. | The transfer and noise benches set reltol 1e-6 and vntol 1e-9. |
| The first full sign-off run could not find an operating point at ss. | An nfet_01v8 at W 0.42 um and L 20 um in the start-up (its model bin gives Pclm < 0 at ss). | Long devices use W 0.6 um. |
| The start-up leg drew 0.96 uA once running. | A three-device sink. | A 16-device stack, 124 to 502 nA over corners. |
| An inverter driving an nfet pull-down drew 6.6 uA of shoot-through or oscillated. | The inverter sat mid-rail while the loop came up. | A pfet pull-down gated directly by the sense node. |
| The pull-down stopped VG at 0.92 V at ss, -40 C. | Body effect with its well on VDD. | Well tied to VG, device widened to 16/0.35. |
| The amplifier had 19 to 28 degrees of margin. | The second-stage load followed VG through the bias leg and acted as a diode load. | A 1 MOhm filter on VBP. |
| Shorting Rz did not move the margin below 55 degrees. | Second-stage gm too high. | Rz sized to cancel the VG pole; the shorted case now fails at every corner. |
| Systematic offset of 0.12 to 0.27 mV. | Threshold difference between the load at L 2 and the second stage at L 12. | Load 160/16, second stage at L 4 and 0.8 of the load's current density. |
| The larger mirrors cut the amplifier's bias to 0.5 uA and the margin to 50.6 degrees. | The bias leg was a copy of the old unit. | Bias leg made a quarter copy of the new unit, second stage raised to 5 uA, Rz and Cc retuned. |
| A 2 MOhm, 6 pF bias filter stretched start-up to 63 us. | Slow bias after enable. | 1 MOhm with 0.8 pF. |
| Start-up missed 40 us at ss (43 to 54 us after re-enable and from the long-disabled state). | With EN low Cc rests at the full supply. When VG drops at enable, the first stage's starved tail recharges it at about 0.02 V/us. | XPRESET holds MILLER at VDD while EN is low. Worst ss settle time 32.9 us. Three earlier tries are kept below. |
| With the preset in place the IP drew 8.3 uA with EN low (`supply` at tt in the CI run, idd_off). | The preset's current ran through Rz into STAGE1, forward-biased the output input device's drain into its floating tail well, and returned through the other input device and the load. | XNULLSWITCH opens Rz from STAGE1 while EN is low: 18.8 nA (`signoff sim ... supply --corner tt`). A project row now bounds the disabled current at tt to 100 nA. |
| The disabled current at ff, 125 C was 6.8 uA (`signoff sim ... supply --corner ff`). | The start-up pull-down (lvt, L 0.35) leaks about 5 uA with gate, source and well at VDD. | A foot switch (XMFOOT) opens its path while EN is low: 2.2 nA at tt and 0.77 uA at ff, 125 C. |

Tries on the ss start-up before the Miller preset, each at ss, -40 C: a 1.5 times larger tail gave 39.8 us but cut the margin at ff, 125 C to 58.9 degrees and the gain margin to 6.9 dB; a faster bias filter gave 47.6 us; a shorter second-stage device gave no gain.

## Review runs

These runs were made once, at tt with the schematic, as the design review asked.

| Run | Result |
|---|---|
| W0p68L0p68 pnp units in place of W3p40L3p40 | slope 3.81 mV/K, linearity 2.31 K, errors after correction -5.95 K at -40 C and +17.99 K at 125 C. Back on W3p40L3p40: 2.9993 mV/K, 0.276 K. |
| MP3's L doubled to 12 um, W kept | slope 2.62 mV/K; the error after correction moves -3.61 K cold and +8.17 K hot (the unit no longer matches MP2). |
| MP3 at 860/12 (same W/L) | the error after correction moves -1.49 K cold and +2.22 K hot, which is the channel-length effect alone. |
| Mean error with no mismatch (`signoff sim ... transfer --corner tt --samples 0`) | +0.28 K at -40 C and +0.58 K at 125 C, against a target of 0.3 K. In weak inversion the mirrors' output conductance falls with temperature, so the cold and hot errors sum to about +0.8 K for any L, and the best split is about +-0.4 K. |
| Noise shares (`signoff sim ... noise --corner tt`) | 0.053 K rms (159 uV). pnp flicker 55 %, amplifier load 34 %, pair 8 %. MP2's share is 2.2 times MP3's in power, 1.48 times in amplitude, as the review expected. |

## Crossings

`make crossings` runs transfer, loop and start-up at the crossings of the ranges through a configuration that it writes from the sign-off configuration and the corners in `tools/crossings_corners.toml`. It was run once on the committed first cut (with the Miller preset and both power-down switches), and every row checked there held.

| Crossing | Slope (mV/K) | Linearity (K) | Least margin (V) | Phase margin (deg) | Settle time (us) |
|---|---|---|---|---|---|
| ff, 1.62 V, res and cap low | 2.9993 | 0.173 | MP3 0.134, pair 0.169 | 65.10 | 22.4 |
| tt, res and cap high | 2.9925 | 0.261 | pair 0.242 | 72.55 | 26.4 |
| tt, res and cap low | 3.0083 | 0.295 | pair 0.239 | 64.94 | 21.1 |
| ff, 1.98 V, res and cap high | 2.9944 | 0.303 | pair 0.172 | 73.49 | 25.8 |
| ss, 1.62 V, res and cap low | 3.0016 | 0.186 | tail 0.123, MP3 0.140 | 64.54 | 27.4 |

## Open

The error at 125 C after correction misses the limit. In the CI run's 30 samples the mean is +0.61 K and 3 sigma is 3.25 K, so mean plus 3 sigma reaches 3.86 K against 3.0 K. The kit's pnp XTI mismatch (about 0.62 K sigma) and the amplifier's offset (0.34 mV sigma, about 0.6 K) dominate, and the mean adds 0.6 K. Two attempts are recorded, both at tt with 30 samples:

| Attempt | Change | Offset sigma (mV) | Error at 125 C, mean and 3 sigma (K) | Mean + 3 sigma (K) |
|---|---|---|---|---|
| 1 | first cut, pair 640/6, before the two power-down switches | 0.357 | +0.62, 3.14 | 3.77 |
| 2 | pair 850/8 (1.8 times the area) | 0.281 | +0.61, 2.95 | 3.56 |

Adding the power-down switches changed the order of the mismatch draws, so the committed circuit's 30 samples differ from attempt 1's and read 3.86 K. The spread between the two is the estimate's own sampling error, about 13 % on sigma. A fit of each sample's error at 125 C against its offset gives 2.0 K/mV and leaves 0.80 K sigma that the amplifier does not explain (pnp XTI, mirror drift). So even a perfect amplifier leaves about 2.4 K at 3 sigma plus the +0.6 K mean, which is why attempt 2 was not kept: it still missed the row, cut the gain margin at ff, 125 C from 10.0 to 8.2 dB and moved the ss start-up from 32.9 us to 37.4 us. Closing the row needs the mean and the non-amplifier spread reduced together.

With EN low the IP draws 2.2 nA at tt, 1.4 nA at ss and 0.77 uA at ff, 125 C (`signoff sim ... supply`), where the large lvt mirrors leak. Only the tt figure is bounded, by the project's own row.

VOUT rises close to VDD for a few microseconds at each start, because the start-up leg pulls VG low. The start-up bench prints it as overshoot (up to 1.2 V).

The input pair runs at an inversion coefficient near 0.08 (gm/ID 19.6), not the 0.01 to 0.03 of the headroom plan. Going deeper would cost the pair's margin at ff, 125 C. At ss the pair still keeps 0.31 V of VSD - VDSAT and the tail 0.14 V over the sweep (`signoff sim ... transfer --corner ss`).
