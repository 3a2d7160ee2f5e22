# gotempsense datasheet

gotempsense is a PTAT temperature-sensing front end in SKY130, analog IP whose core and error amplifier are drawn; its start-up block and output stage are schematics so far (see Not verified). It gives your ADC a voltage of 3.00 mV/K times the absolute temperature: 0.70 V at -40 C, 0.90 V at 27 C and 1.19 V at 125 C. It runs from one 1.62 to 1.98 V supply, draws about 27 uA, and needs no trim circuit. You correct its gain once, at 27 C, in your own logic or firmware.

Every figure on this page names the run that made it and says what was simulated: **extracted** (ptat_core and ptat_amp from their drawn layouts, capacitance only, with ptat_startup and ptat_output as schematics), **schematic** (all four blocks as schematics) or **model** (the Python model in `model/`, which takes its parameters from block simulations at the same corner). Nothing here was measured on silicon.

## Block diagram

```
                 VDD (1.62 to 1.98 V)
        +-----------+-------------+-----------------+------------------+
        |           |             |                 |                  |
 EN --->|      ptat_startup   ptat_amp          ptat_core          ptat_output
        |      pulls VG low   VA,VB in          MP1 MP2 (gate VG)   MP3 (gate VG)
        |      until the      VG out            Q1 x1 at VA         R_out to VSS
        |      core runs      Cc + Rz Miller    R1 + Q2 x8 at VB
        |           |         (drawn)           (drawn)            |
        +-----------+---- VG -----+-----------------+                  +---> VOUT (ADC input, 5 pF)
                                   VA, VB from core to amplifier inputs
```

Two pnp_05v5 junctions at a 1:8 area ratio (a common-centroid 3 by 3 array) give a difference of VBE that is proportional to absolute temperature. A two-stage error amplifier holds VA (Q1's emitter) and VB (the top of R1 above the Q2 array) at the same voltage, so R1 (3 units of res_high_po, about 10.8 kOhm) carries a PTAT current of about 5 uA at 27 C. MP3 copies that current into R_out (49 2/5 units of the same resistor, about 180 kOhm), and the ratio of the two resistors sets the gain. The amplifier is compensated by a MIM capacitor in series with a res_high_po nulling resistor; with it the loop holds at least 69.3 degrees of phase margin at every corner (extracted, loop bench of the CI run). The amplifier's bias is filtered to VDD and its input pair sits on a filtered well, so that supply ripple above about 2 MHz stays out of the loop. A Schmitt trigger on EN switches every block on and off together, and a start-up leg pulls the mirror gates low after EN rises until the core carries current.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground; also the pnp collectors, which are the substrate |
| EN | input | logic in the VDD domain, through a Schmitt trigger (see Enable). High runs the sensor. Low pulls VG to VDD, presets the Miller capacitor and pulls VOUT to VSS, and the IP draws leakage only |
| VOUT | output | 3.00 mV/K x T through the 180 kOhm output resistor. Load it with the ADC's sampling input and its 5 pF only: any DC load on VOUT changes the gain |

Each port of a drawn block is labelled on metal in the block's top cell.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | | 125 | C |
| Load on VOUT: the ADC input, cap_mim_m3_1 | | 5 | | pF |
| DC load on VOUT | | none | | |
| EN high, held | 1.0 | VDD | | V |
| EN low, held | | 0 | 0.35 | V |

The ADC's input capacitance belongs to the IP's output pole (180 kOhm with 5 pF, about 177 kHz). The figures below all include the 5 pF.

## Electrical characteristics

Each row of the specification and of the project's own rows, from the sign-off runs `signoff run signoff/gotempsense.toml` (extracted) and `signoff run signoff/gotempsense_schematic.toml` (schematic). Their corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistance and capacitance high) and ff (1.98 V, 125 C, low). The transfer rows sweep -40 to 125 C at each corner, the loop and start-up rows run at -40, 27 and 125 C at each corner, and the mismatch rows take samples 1 to 30 at tt (min and max are mean - 3 sigma and mean + 3 sigma). Min and max are over the corners and temperatures that the row runs at; Typ is tt where the row has a single tt value. The model's agreement row compares the model with the transistors of the same run, so its netlist is that of the run. The table is written by `tools/datasheet_table.py` from those two runs' `values.csv`; do not edit it by hand.

<!-- characteristics: written by tools/datasheet_table.py, begin -->
| Row | Limit | Unit | Netlist | Min | Typ (tt) | Max | Where the worst is | Status |
|---|---|---|---|---|---|---|---|---|
| PTAT output against 3.00 mV/K x T, -40 to 125 C, typical corner (function_typical) | <= 3 | % | core and amplifier extracted | 0.5258 | 0.5258 | 0.5258 | tt | met |
| PTAT output against 3.00 mV/K x T, -40 to 125 C, typical corner (function_typical) | <= 3 | % | all four blocks schematic | 0.5258 | 0.5258 | 0.5258 | tt | met |
| PTAT output against 3.00 mV/K x T, -40 to 125 C, every corner (function) | <= 3 | % | core and amplifier extracted | 0.4476 | 0.5258 | 0.6573 | ss | met |
| PTAT output against 3.00 mV/K x T, -40 to 125 C, every corner (function) | <= 3 | % | all four blocks schematic | 0.492 | 0.5258 | 0.6122 | ss | met |
| Slope from -40 to 125 C, least-squares, untrimmed (extracted core once drawn) (slope) | >= 2.91, <= 3.09 | mV/K | core and amplifier extracted | 2.992 | 2.999 | 3.008 | ff | met |
| Slope from -40 to 125 C, least-squares, untrimmed (extracted core once drawn) (slope) | >= 2.91, <= 3.09 | mV/K | all four blocks schematic | 2.992 | 2.999 | 3.008 | ff | met |
| Deviation from the best-fit line, -40 to 125 C (linearity) | <= 0.5 | K | core and amplifier extracted | 0.183 | 0.2587 | 0.3097 | ff | met |
| Deviation from the best-fit line, -40 to 125 C (linearity) | <= 0.5 | K | all four blocks schematic | 0.1827 | 0.2581 | 0.3073 | ff | met |
| Error at -40 C after the 27 C gain correction, 3 sigma of mismatch (error_cold) | >= -3, <= 3 | K | core and amplifier extracted | -0.6051 |  | 1.552 | tt, 3sigma of 30 samples | met |
| Error at -40 C after the 27 C gain correction, 3 sigma of mismatch (error_cold) | >= -3, <= 3 | K | all four blocks schematic | -0.3354 |  | 1.877 | tt, 3sigma of 30 samples | met |
| Error at 125 C after the 27 C gain correction, 3 sigma of mismatch (error_hot) | >= -3, <= 3 | K | core and amplifier extracted | -1.668 |  | 2.19 | tt, 3sigma of 30 samples | met |
| Error at 125 C after the 27 C gain correction, 3 sigma of mismatch (error_hot) | >= -3, <= 3 | K | all four blocks schematic | -2.229 |  | 1.7 | tt, 3sigma of 30 samples | met |
| Output noise 10 Hz to 10 kHz divided by the slope, rms (noise) | <= 0.08 | K | core and amplifier extracted | 0.05022 | 0.05022 | 0.05022 | tt | met |
| Output noise 10 Hz to 10 kHz divided by the slope, rms (noise) | <= 0.08 | K | all four blocks schematic | 0.05021 | 0.05021 | 0.05021 | tt | met |
| Loop phase margin, double injection at the amplifier output (phase_margin) | >= 55 | deg | core and amplifier extracted | 69.33 |  | 83.6 | ff temp=125 | met |
| Loop phase margin, double injection at the amplifier output (phase_margin) | >= 55 | deg | all four blocks schematic | 74.4 |  | 86.44 | ff temp=125 | met |
| Output within 0.3 mV of final, after the end of a 10 us ramp from 0 V (startup) | <= 40 | us | core and amplifier extracted | 22.76 |  | 33.96 | ss temp=-40 | met |
| Output within 0.3 mV of final, after the end of a 10 us ramp from 0 V (startup) | <= 40 | us | all four blocks schematic | 18.84 |  | 26.16 | ss temp=125 | met |
| Supply current when enabled (supply_current) | <= 60 | uA | core and amplifier extracted | 26.7 | 26.7 | 26.7 | tt | met |
| Supply current when enabled (supply_current) | <= 60 | uA | all four blocks schematic | 26.7 | 26.7 | 26.7 | tt | met |
| Python model against the transistors, -40 to 125 C (model_agreement) | <= 0.2 | K | core and amplifier extracted | 0.0003903 | 0.0003903 | 0.003475 | ff | met |
| Python model against the transistors, -40 to 125 C (model_agreement) | <= 0.2 | K | all four blocks schematic | 0.0004142 | 0.0004142 | 0.003436 | ff | met |
| noise_stretch (noise_stretch) | <= 0.04 | K | core and amplifier extracted | 0.05022 | 0.05022 | 0.05022 | tt | stretch, missed |
| noise_stretch (noise_stretch) | <= 0.04 | K | all four blocks schematic | 0.05021 | 0.05021 | 0.05021 | tt | stretch, missed |
| error_cold_stretch (error_cold_stretch) | >= -2, <= 2 | K | core and amplifier extracted | -0.6051 |  | 1.552 | tt, 3sigma of 30 samples | stretch, met |
| error_cold_stretch (error_cold_stretch) | >= -2, <= 2 | K | all four blocks schematic | -0.3354 |  | 1.877 | tt, 3sigma of 30 samples | stretch, met |
| error_hot_stretch (error_hot_stretch) | >= -2, <= 2 | K | core and amplifier extracted | -1.668 |  | 2.19 | tt, 3sigma of 30 samples | stretch, missed |
| error_hot_stretch (error_hot_stretch) | >= -2, <= 2 | K | all four blocks schematic | -2.229 |  | 1.7 | tt, 3sigma of 30 samples | stretch, missed |
| Amplifier input offset, VA - VB at 27 C, sigma of mismatch (offset) | <= 0.5 | mV | core and amplifier extracted | 0.1896 |  | 0.1896 | tt, sigma of 30 samples | met |
| Amplifier input offset, VA - VB at 27 C, sigma of mismatch (offset) | <= 0.5 | mV | all four blocks schematic | 0.1514 |  | 0.1514 | tt, sigma of 30 samples | met |
| Overshoot of VG after a 50 nA step into VB; 16 % is what 55 degrees of margin gives in this loop at tt, 27 C (step_overshoot) | <= 16 | % | core and amplifier extracted | 2.347 |  | 11.2 | ff temp=125 | met |
| Overshoot of VG after a 50 nA step into VB; 16 % is what 55 degrees of margin gives in this loop at tt, 27 C (step_overshoot) | <= 16 | % | all four blocks schematic | 2.366 |  | 7.885 | ff temp=125 | met |
| Supply current with EN low, 200 us after EN falls (disabled_current) | <= 100 | nA | core and amplifier extracted | 6.541 | 6.541 | 6.541 | tt | met |
| Supply current with EN low, 200 us after EN falls (disabled_current) | <= 100 | nA | all four blocks schematic | 5.55 | 5.55 | 5.55 | tt | met |
| Slope of the model built from the block benches, -40 to 125 C, held as the slope row (model_slope) | >= 2.91, <= 3.09 | mV/K | core and amplifier extracted | 2.992 | 2.999 | 3.008 | ff | met |
| Slope of the model built from the block benches, -40 to 125 C, held as the slope row (model_slope) | >= 2.91, <= 3.09 | mV/K | all four blocks schematic | 2.992 | 2.999 | 3.008 | ff | met |
| Model against the transistors, the project's own bound: a model that dropped the amplifier's offset would read 0.19 K at ff (model_agreement_margin) | <= 0.05 | K | core and amplifier extracted | 0.0003903 | 0.0003903 | 0.003475 | ff | met |
| Model against the transistors, the project's own bound: a model that dropped the amplifier's offset would read 0.19 K at ff (model_agreement_margin) | <= 0.05 | K | all four blocks schematic | 0.0004142 | 0.0004142 | 0.003436 | ff | met |
| Shift of the mean of VOUT under a 50 mV peak sine on the supply, read at 3.00 mV/K (ripple_shift) | >= -0.2, <= 0.2 | K | core and amplifier extracted | -2.091 |  | 0.2753 | ss ripple_frequency=300000.0 | missed |
| Largest gain from the supply to VOUT, 10 Hz to 10 MHz: no ripple frequency is amplified (psrr_peak) | <= 0 | dB | core and amplifier extracted | 7.26 | 8.047 | 10.35 | ff | missed |
| Largest gain from the supply to VOUT, 10 Hz to 10 MHz (psrr_peak_stretch) | <= -20 | dB | core and amplifier extracted | 7.26 | 8.047 | 10.35 | ff | stretch, missed |
| VOUT within 0.3 mV of final after a 0.36 V supply step in 1 us, either way, from the start of the edge (line_settle) | <= 40 | us | core and amplifier extracted | 19.09 | 25.46 | 32.83 | ss | met |
| The start-up pull-down stays off through both supply steps: its gate never falls below its source (line_startup_off) | >= 0 | V | core and amplifier extracted | 0.1415 | 0.2922 | 0.2922 | ss | met |
| Largest change of VOUT from 1.62 to 1.98 V at -40, 27 and 125 C, read at 3.00 mV/K (supply_error) | <= 0.3 | K | core and amplifier extracted | 0.2316 | 0.2495 | 0.2744 | ff | met |
| Error at -40 C after the 27 C gain correction, correction and reading at 1.62 V, 3 sigma of mismatch (error_cold_low_supply) | >= -3, <= 3 | K | core and amplifier extracted | -0.6756 |  | 1.474 | tt, 3sigma of 30 samples | met |
| Error at 125 C after the 27 C gain correction, correction and reading at 1.62 V, 3 sigma of mismatch (error_hot_low_supply) | >= -3, <= 3 | K | core and amplifier extracted | -2.157 |  | 1.824 | tt, 3sigma of 30 samples | met |
| Error at -40 C after the 27 C gain correction, correction and reading at 1.98 V, 3 sigma of mismatch (error_cold_high_supply) | >= -3, <= 3 | K | core and amplifier extracted | -0.5926 |  | 1.562 | tt, 3sigma of 30 samples | met |
| Error at 125 C after the 27 C gain correction, correction and reading at 1.98 V, 3 sigma of mismatch (error_hot_high_supply) | >= -3, <= 3 | K | core and amplifier extracted | -1.582 |  | 2.267 | tt, 3sigma of 30 samples | met |
| VOUT peak to peak over the last 50 us with EN held at a share of the supply: no oscillation (enable_steady) | <= 1 | mV | core and amplifier extracted | 7.175e-11 |  | 0.002072 | ss enable_fraction=0.5 | met |
| With EN held at a share of the supply, VOUT is off (below 10 mV, read as 0) or within 3 % of 3.00 mV/K x T (enable_state) | <= 3 | % | core and amplifier extracted | 0 |  | 0.6578 | ss enable_fraction=0.5 | met |
| Supply current beyond that of the state shown, EN held at a share of the supply; when off, the whole current (enable_crowbar) | <= 5 | uA | core and amplifier extracted | 0.001731 |  | 1.412 | ff enable_fraction=0.3 | met |
| VOUT within 0.3 mV of final after EN, rising over 1 ms, crosses the trigger's upper threshold (enable_ramp_settle) | <= 40 | us | core and amplifier extracted | 22.95 | 27.9 | 34.69 | ss | met |
| Hysteresis of the enable trigger, from EN ramped over 1 ms up and down (enable_hysteresis) | >= 0.1 | V | core and amplifier extracted | 0.234 | 0.2908 | 0.3367 | ff | met |
| Supply current with EN low, 200 us after EN falls, at every corner (disabled_current_corners) | <= 2000 | nA | core and amplifier extracted | 5.148 | 6.541 | 1048 | ff | met |
<!-- characteristics: written by tools/datasheet_table.py, end -->

The stretch rows (noise 0.04 K, corrected error 2.0 K) gate nothing. Both are out of reach with the kit's models: the pnp XTI mismatch alone gives 3 x 0.65 K at 125 C, and the pnp base-current flicker noise alone 0.039 K rms.

## Accuracy

You correct the gain once: read VOUT at a known 27 C (300.15 K) and scale every later reading by 300.15 K / VOUT(27 C). The error rows above are taken after that correction. The specification's rows are judged at tt and 1.8 V; the project's rows repeat them with the correction and the reading both at 1.62 V and both at 1.98 V.

Over the 300 samples of `make mismatch` (the transfer bench at tt, extracted, samples 1 to 300):

| Temperature | Supply | Corrected, mean | Corrected, mean - 3 sigma / mean + 3 sigma | Untrimmed, mean | Untrimmed, mean - 3 sigma / mean + 3 sigma |
|---|---|---|---|---|---|
| -40 C | 1.8 V | +0.61 K | -0.72 K / +1.93 K | +1.39 K | -6.55 K / +9.33 K |
| 27 C | 1.8 V | 0 (by the correction) | | +1.00 K | -8.48 K / +10.47 K |
| 125 C | 1.8 V | +0.05 K | -2.21 K / +2.32 K | +1.37 K | -10.61 K / +13.35 K |
| -40 C | 1.62 V | +0.53 K | -0.79 K / +1.85 K | | |
| 125 C | 1.62 V | -0.37 K | -2.73 K / +1.98 K | | |
| -40 C | 1.98 V | +0.62 K | -0.70 K / +1.94 K | | |
| 125 C | 1.98 V | +0.13 K | -2.13 K / +2.39 K | | |

Correct at the supply you read at. If the supply moves between the correction and the reading, add the supply change of VOUT below. Untrimmed means VOUT read at 3.00 mV/K with no correction; the single-point correction removes its gain part. The specification's 3 % row on the untrimmed output is judged without mismatch: with mismatch, the untrimmed mean + 3 sigma above reaches 9.33 K at -40 C, 4.0 % of the reading, so expect some parts beyond 3 % before the correction.

![Error against temperature over 300 samples](img/corrected_error.png)

The model predicts the same spread from mismatch samples of the blocks alone, and splits it by source. From `make model-records` (model, tt, its block benches with the core and amplifier extracted and the output stage schematic, 300 mismatch samples of the blocks drawn with seeds of their own). The mirrors term holds the mirrors' degeneration resistors too; the resistors term is R1 and R_out only. The total is quoted from the samples, not as a sum of the terms:

| Temperature | Mean | mean - 3 sigma / mean + 3 sigma | Sigma | Sigma by source: offset, pnp, mirrors, resistors |
|---|---|---|---|---|
| -40 C | +0.60 K | -0.85 K / +2.04 K | 0.48 K | 0.27, 0.36, 0.10, 0.03 K |
| 125 C | +0.06 K | -2.45 K / +2.57 K | 0.84 K | 0.38, 0.67, 0.16, 0.10 K |

Against the transistors' 300 samples above (sigma 0.44 K cold and 0.76 K hot), the model's sigma is 9 to 11 % higher, about twice the sampling error of 300 samples, so the model is slightly pessimistic. Its draws are independent of the transistor run's: the blocks take seeds of their own (200001 on for the core and output deck, 100001 on for the amplifier's).

![Predicted spread by source](img/model_spread.png)

At 125 C the pnp term dominates: the kit ties each pnp unit's XTI to its IS mismatch, and the IS part, which is PTAT, is removed by the correction while the XTI part is not. The amplifier's offset, 0.215 mV sigma over the transistor run's 300 samples, leaves 1.79 K per mV at 125 C after the correction (model bench, tt).

## Typical curves

VOUT against temperature at the three corners (`make curves`: transfer bench of `tools/datasheet_curves.toml` at tt, ss and ff, extracted). At tt VOUT is 0.7031 V at -40 C, 0.9029 V at 27 C and 1.1979 V at 125 C; the least-squares slope is 2.9986 mV/K at tt, 2.9922 at ss and 3.0084 at ff.

![VOUT against temperature](img/vout_temperature.png)

Output noise density at tt, 27 C (`make curves`: noise_density bench, `.noise` from 1 Hz to 10 MHz, extracted). It is 14.5 uV/sqrt(Hz) at 10 Hz and 1.72 uV/sqrt(Hz) at 1 kHz; a fit of A/f + B from 1 Hz to 10 kHz gives a white level of 0.892 uV/sqrt(Hz) and a 1/f corner at 2.7 kHz. Integrated over 10 Hz to 10 kHz it is 150.6 uV rms, 0.0502 K.

![Output noise density](img/noise_density.png)

Loop gain and phase at the corner with the least phase margin, ff, 1.98 V, 125 C (`make curves`: loop bench, double injection at the amplifier output with the full mirror-gate load, extracted). Crossover is at 282 kHz with 69.3 degrees of phase margin and 5.8 dB of gain margin; the DC loop gain is 57.8 dB. At -40 C and 27 C the margins are 77.7 and 75.0 degrees and 8.7 and 7.2 dB.

![Loop gain and phase](img/loop_gain.png)

Start-up from a 10 us supply ramp with EN tied to the supply, at tt, 27 C and at the slowest run of tt and ss (`make curves`: startup bench, extracted). VOUT is within 0.3 mV of final 24.2 us after the end of the ramp at tt, 27 C and 31.2 us at ss, -40 C. The dashed curve is a restart at ss, -40 C: after 400 us of running the supply falls to 0 V in 1 us, stays there 20 us and ramps up again in 10 us, and VOUT settles 31.3 us after the end of that ramp. The start-up row times five starts at each corner and temperature: the first ramp, restarts after 20 us and after 200 us at 0 V, and EN rising after 50 us low and after a long time low. The slowest is 34.0 us at ss, -40 C, from EN.

When the supply falls while EN is high, the IP disables itself as it does when EN falls: a detector powered from an internal reservoir switches it off once VDD has fallen about two thresholds, so a restart after 2 us or more at 0 V begins from the same state as a first start. At ff, 125 C a supply that falls over 100 us or more leaves the IP's start-up delay partly charged; the restart then settles sooner than a first start (scratch runs, not in CI).

![Start-up waveform](img/startup.png)

## ADC interface

**Output resistance.** VOUT is R_out in parallel with the degenerated MP3's output resistance. From an AC current into VOUT at low frequency (`make interface`: adc_output_resistance bench, extracted):

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 1.8 V | 170.3 kOhm | 174.8 kOhm | 183.7 kOhm |
| ss, 1.62 V, resistors high | 190.4 kOhm | 195.4 kOhm | 200.3 kOhm |
| ff, 1.98 V, resistors low | 148.0 kOhm | 151.9 kOhm | 160.1 kOhm |

With the 5 pF this puts the output pole between 137 kHz (ss, 125 C) and 235 kHz (ff, -40 C).

**Settling of your sampling capacitor.** When your ADC connects its sampling capacitor Cs, charged to another voltage, to VOUT, the charge is shared with the 5 pF and VOUT recovers through the output resistance. Allow at least this time, from the switch closing, for VOUT and Cs to come within 0.3 mV of the final value (`make interface`: adc_settling bench, a transmission gate of kit devices driven by kit inverters from a 100 ps clock edge, Cs a kit MIM capacitor charged to 0 V or to VDD, worst of both, at tt, ss, ff and -40, 27, 125 C, extracted):

| Cs | tt, 27 C | Worst | Where |
|---|---|---|---|
| 1 pF | 6.7 us | 9.0 us | ss, 125 C, Cs from 0 V |
| 2 pF | 8.4 us | 11.4 us | ss, 125 C, Cs from 0 V |
| 5 pF | 13.0 us | 17.5 us | ss, 125 C, Cs from 0 V |

The first step of VOUT is Cs / (5 pF + Cs) of the difference; with 5 pF from 0 V at 125 C it is 578 mV (ss). If you sample continuously at a rate faster than these times, VOUT carries a DC error that depends on your sampling rate: keep Cs small, or give the IP this time between samples.

**Output excursion at start-up.** While the start-up leg pulls the mirror gates low, the output mirror runs at many times its final current and VOUT rises toward VDD for a few microseconds before it settles. From the startup bench (`make interface`, extracted):

The rows give, at each corner, the temperature of the three (-40, 27, 125 C) with the largest excursion; the highest peak of all is 1.88 V at ff, 125 C (679 mV above final).

| Corner | Peak VOUT after the supply ramp | Above final | Time more than 10 mV above final |
|---|---|---|---|
| tt, -40 C | 1.69 V | 984 mV | 10.9 us |
| ss, -40 C | 1.50 V | 795 mV | 11.9 us |
| ff, -40 C | 1.85 V | 1145 mV | 9.5 us |

When EN rises with the supply already up, after 50 us low or after a long time low, VOUT peaks at up to 1.88 V (ff, 125 C) and stays more than 10 mV above final for up to 11.3 us (ss, 125 C). Your ADC input must tolerate VOUT up to VDD at start-up, and your first valid sample comes after the start-up time above.

## Supply sensitivity

VOUT's change between 1.62 V and 1.98 V (transfer bench, `make interface` at each corner, extracted). The core's mirrors drive VA and VB through drain strings that hold them as near the edge of saturation as the output mirror, so the three follow the supply together.

| Corner | -40 C | 27 C | 125 C | Largest change over 1.62 to 1.98 V |
|---|---|---|---|---|
| tt | -0.131 %/V | -0.230 %/V | +0.112 %/V | 0.25 K |
| ss | -0.119 %/V | -0.214 %/V | +0.099 %/V | 0.23 K |
| ff | -0.142 %/V | -0.253 %/V | +0.131 %/V | 0.27 K |

If you correct the gain at one supply and read at another, add this change to the error; the Accuracy table gives the corrected error when both are made at either end of the range.

## Supply rejection and ripple

The gain from the supply to VOUT (psrr bench, ac on the supply source behind its 10 Ohm, from the CI run's `signoff run signoff/gotempsense.toml` and plotted by `make curves`, extracted) is low at DC, but rises above 0 dB near the loop's crossover, from about 50 kHz to 1 MHz. Above the amplifier's dominant pole the Miller loop holds the mirror gates toward VSS, so MP1 to MP3 see the supply ripple across their VSG, and the output mirror passes it to VOUT through R_out.

![Gain from the supply to VOUT](img/supply_rejection.png)

| Corner | At 10 Hz | Peak | At |
|---|---|---|---|
| tt, 1.8 V, 27 C | -59.5 dB | +8.0 dB | 501 kHz |
| ss, 1.62 V, -40 C | -48.5 dB | +7.3 dB | 141 kHz |
| ff, 1.98 V, 125 C | -62.3 dB | +10.3 dB | 562 kHz |

**The specification's 0 dB row is not met.** A 50 mV peak sine on the supply, started from the quiet operating point, moves the mean of VOUT as well (ripple bench of the CI run, extracted). The shift is read at 3.00 mV/K over the last 50 us; the ripple is VOUT's peak to peak:

| Corner | 100 kHz | 300 kHz | 600 kHz | 1 MHz | 2 MHz |
|---|---|---|---|---|---|
| tt, shift | -0.46 K | -1.16 K | -0.65 K | +0.13 K | -0.09 K |
| tt, ripple | 169 mV | 217 mV | 179 mV | 28 mV | 1.9 mV |
| ss, shift | -1.31 K | -2.09 K | +0.28 K | +0.17 K | -0.20 K |
| ss, ripple | 223 mV | 205 mV | 106 mV | 17 mV | 0.9 mV |
| ff, shift | -0.19 K | -0.68 K | -1.18 K | +0.10 K | -0.06 K |
| ff, ripple | 127 mV | 227 mV | 283 mV | 43 mV | 3.2 mV |

The project's row holds the shift within 0.2 K and is met at 1 and 2 MHz only. If your supply carries ripple between about 50 kHz and 1 MHz, filter the IP's supply to a corner well below 50 kHz (for example 100 Ohm with 100 nF, which drops at most 4 mV at the IP's 40 uA; not simulated here) or average the reading over whole ripple periods and budget the shift above. A buck regulator switching at 2 MHz or faster with 50 mV of ripple moves the reading by at most 0.2 K.

## Supply steps

A supply step from 1.62 to 1.98 V and back, with 1 us edges (linestep bench of the CI run, extracted). VOUT is within 0.3 mV of final after the times below, counted from the start of the edge, and the start-up leg stays off (its gate stays at least 0.14 V above its source).

| Corner | Rising step | Falling step | Largest excursion of VOUT |
|---|---|---|---|
| tt | 20.5 us | 25.5 us | 604 mV |
| ss | 23.8 us | 32.8 us | 644 mV |
| ff | 16.7 us | 19.1 us | 549 mV |

Discard readings taken within 33 us of a supply step of this size.

## Enable

EN enters through a series resistor and a clamp diode into a CMOS Schmitt trigger in the VDD domain, which switches every block on and off together. From EN ramped over 1 ms up and down (enable_ramp bench of the CI run, extracted):

| Corner | Upper threshold | Lower threshold | Hysteresis | VOUT valid after the upper threshold |
|---|---|---|---|---|
| tt, 1.8 V | 0.780 V | 0.489 V | 0.291 V | 27.9 us |
| ss, 1.62 V | 0.756 V | 0.419 V | 0.337 V | 34.7 us |
| ff, 1.98 V | 0.802 V | 0.568 V | 0.234 V | 23.0 us |

`make crossings` puts the thresholds between 0.412 V (sf, 1.62 V) and 0.909 V (fs, 1.98 V). Drive EN above 1.0 V to run the IP and below 0.35 V to turn it off. With EN held anywhere between the rails from the off state (0.3 to 0.8 of VDD, enable bench of the CI run, extracted) the IP is either off or running within 0.66 % of 3.00 mV/K x T, VOUT holds within 2.2 uV peak to peak, and the trigger draws at most 0.53 uA beyond the state shown (tt, 0.4 of VDD; 1.41 uA at ff, 125 C with the IP off, leakage included). While EN is low VOUT is pulled to VSS: 2.1 mV at ff, 125 C.

## Supply current

From the supply bench (`make interface`, extracted), enabled and 200 us after EN falls:

| Corner | Enabled, -40 / 27 / 125 C | Disabled, -40 / 27 / 125 C |
|---|---|---|
| tt, 1.8 V | 21.6 / 26.7 / 33.3 uA | 4.7 / 6.2 / 251 nA |
| ss, 1.62 V | 18.8 / 23.5 / 29.4 uA | 4.8 / 5.8 / 55 nA |
| ff, 1.98 V | 25.6 / 31.3 / 38.8 uA | 4.7 / 11.1 / 1047 nA |

The disabled current at 125 C is the leakage of the large lvt mirrors and of the input pair. With EN held between the trigger's thresholds the trigger adds at most 0.53 uA (see Enable).

## Resolution against averaging time

From the model (`make model-records`, tt, 27 C, its output noise density from the blocks' `.noise` runs, 1 mHz to 100 MHz) and, up to 1 ms, from the whole circuit's `.noise` (the noise_density bench of `make curves`, 1 Hz to 10 MHz, extracted): the two-sample deviation of a reading averaged over the time, read at the slope. The two-sample form is used because the rms of a single average grows without bound with flicker noise as the observation lengthens.

| Averaging time | 1 us | 10 us | 100 us | 1 ms | 10 ms | 100 ms | 1 s |
|---|---|---|---|---|---|---|---|
| Resolution, whole circuit's `.noise` (extracted) | 99 mK | 65 mK | 28 mK | 19.5 mK | | | |
| Resolution, model | 116 mK | 64 mK | 28 mK | 19.5 mK | 18.2 mK | 18.0 mK | 17.8 mK |

![Resolution against averaging time](img/resolution.png)

The white noise, limited by the output pole, sets the resolution for short averaging times and falls as 1/sqrt(time); from the white level above (0.892 uV/sqrt(Hz)) and the model's floor (17.8 mK) the two are equal between 0.1 and 0.3 ms. Beyond that the flicker noise, mostly of the pnp base currents and of the amplifier's nfet load mirror (design notes, Noise), holds the resolution near 18 mK however long you average. The model's density holds below the loop's crossover (202 kHz at tt, 27 C) and runs high above it, so for 10 us and less take the whole circuit's row.

## The model

`model/` is a Python model of error and noise. Its bench (`model` in the sign-off) simulates the blocks alone at the corner: the core with test currents into its emitter nodes (VBE of Q1 and of the Q2 array, and R1), the core and output mirror on one bench gate source (the mirror currents; R_out comes from a test current into VOUT with MP3 held off), the amplifier in a unity-gain bench servo (its input offset against temperature), and the `.noise` of each. It then solves the loop, VOUT = m (R_out / R1) (delta VBE - Vos), with the mirror ratio m read where the core runs, and compares it with the whole circuit's transfer in the same bench.

From the model bench (`signoff sim signoff/gotempsense.toml model --corner C`, its block benches and its whole-circuit transfer with the core and amplifier extracted, the output stage schematic), with no mismatch:

| Corner | Agreement with the transistors | Slope, model / transistors | Corrected error at -40 C / 125 C | Output noise | Offset sensitivity at 125 C |
|---|---|---|---|---|---|
| tt, 1.8 V | 0.0004 K | 2.9987 / 2.9986 mV/K | +0.60 / +0.06 K | 0.0502 K | 1.79 K/mV |
| ss, 1.62 V | 0.0014 K | 2.9922 / 2.9922 mV/K | +0.69 / -0.57 K | 0.0509 K | 1.89 K/mV |
| ff, 1.98 V | 0.0035 K | 3.0083 / 3.0084 mV/K | +0.43 / +0.47 K | 0.0496 K | 1.79 K/mV |

The noise at ss and ff is at the corner's own temperature (-40 C and 125 C). At tt that run's 30 block samples predict mean + 3 sigma of 2.04 K at -40 C and 2.51 K at 125 C (sigma 0.82 K at 125 C); a sigma from 30 samples is uncertain by about 13 %, and the 300-sample records above are the prediction to use.

## Layout

| Block | Size | Area |
|---|---|---|
| ptat_core | 116.3 x 99.8 um | 11,602 um2 |
| ptat_amp | 347.9 x 143.3 um | 49,833 um2 |

Both pass DRC (KLayout and Magic) and LVS in `signoff run signoff/ptat_core.toml` and `signoff/ptat_amp.toml`. The core places Q1 at the centre of a 3 by 3 pnp array with the eight Q2 units around it, the mirrors MP1 and MP2 as interleaved fingers in one row, and their drain strings in a row under the arrays. The amplifier's input pair is interdigitated in two-finger units, ABBA, with dummies, on a well of its own (WELL), and the Miller capacitor sits over the filter and hold rows, clear of every matched device. Plotted from the GDS that `make layout` writes (`make curves`):

![ptat_core layout](img/layout_ptat_core.png)

![ptat_amp layout](img/layout_ptat_amp.png)

ptat_startup and ptat_output are not drawn; their figures come from their schematics with estimated wire loads.

## Not verified

- No silicon. Every figure is a simulation with the kit's models in ngspice.
- No periodic noise analysis: ngspice has none. The output noise comes from `.noise` at the operating point only, and devices are silent in the transient runs.
- The extraction is capacitance only (`parasitics = "c"`); no resistance of the wiring is simulated.
- The error rows are judged at tt and 1.8 V over 30 samples; the 300-sample figures come from `make mismatch`, outside CI. Mismatch is not run at ss or ff.
- The skewed corners (sf, fs) and the resistor corners against the transistor ones are run by `make crossings`, outside CI, on the transfer, loop and start-up benches only.
- Aging, stress from packaging, self-heating and substrate noise from the rest of the chip are not modelled.
- ptat_startup and ptat_output are not drawn, and there is no layout of the top cell and no abstract view (LEF) for placement.
- `make interface`, `make model-records` and `make crossings` ran with the Miller capacitor at 4.93 pF, before it went to 5.8 pF. Their DC figures (output resistance, supply sensitivity, supply current, the model's spread) do not depend on it; the start-up excursion and the settling of the sampling capacitor were not run again.
- The supply-ripple rows of the project are missed (see Supply rejection and ripple).
- Only DRC and LVS of the drawn blocks were run; the antenna and density rules were not checked.
- Supply ripple is run as a 50 mV sine at 100 kHz, 1 MHz and 2 MHz only, and supply steps as 0.36 V in 1 us; other waveforms (load-step spikes, the regulator's own start-up) are not.
- Power cycles are run in CI as a 1 us fall to 0 V, 20 or 200 us at 0 V and a 10 us ramp. Falls of 1 us to 1 ms and shorter times at 0 V were run as scratch decks at a few corners and crossings only, and dips that stop above 0 V not at all on the present circuit.
- The resolution for averaging times of 10 us and less comes from the model above the loop's crossover, where it is an estimate.
