# gotempsense

gotempsense is a PTAT temperature-sensing front end for a SKY130 power-management chip. It is analog hard IP that gives the chip's housekeeping ADC a voltage of 3.00 mV/K times the absolute temperature, 0.70 V at -40 C, 0.90 V at 27 C and 1.19 V at 125 C, from a 1.62 to 1.98 V supply. A ΔVBE core makes a PTAT current, a two-stage error amplifier with Miller compensation and a nulling resistor closes its loop, and a PMOS output mirror copies the current into a 180 kOhm res_high_po resistor. EN enters through a Schmitt trigger in the start-up block, which switches every block on and off together and pulls the loop out of its zero-current state. A detector powered from a small reservoir switches the IP off when the supply falls, so that a restart begins from the same state as a first start. The core and the amplifier are drawn and extracted; the start-up block and the output stage are schematics.

```
                 VDD (1.62 to 1.98 V)
        +-----------+-------------+-----------------+------------------+
        |           |             |                 |                  |
 EN --->|      ptat_startup   ptat_amp          ptat_core          ptat_output
        |      Schmitt        VA,VB in          MP1 MP2 (gate VG)   MP3 (gate VG)
        |      trigger,       VG out            Q1 x1 at VA         R_out to VSS
        |      pulls VG low   Cc + Rz Miller    R1 + Q2 x8 at VB    VOUT to VSS
        |      until the      filtered bias     (drawn)             when disabled
        |      core runs      (drawn)                              |
        |           |             |                 |              |
        +-----------+---- VG -----+-----------------+--------------+---> VOUT (ADC input, 5 pF)
                    |  ENABLE, DISABLE to ptat_amp and ptat_output
                                   VA, VB from core to amplifier inputs
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives each row with its min, typ and max over the corners, the main curves, the ADC interface, the supply sensitivity and the resolution against averaging time, each with the run that made it.

The figures below come from `signoff run signoff/gotempsense.toml`, as `make test` runs it (the CI run of commit baf65a5 on a clean clone, 28 minutes for every configuration), with ptat_core and ptat_amp simulated from their extracted layouts (capacitance only) and the other two blocks as schematics. Its corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistance and capacitance high) and ff (1.98 V, 125 C, low), and the transfer sweeps -40 to 125 C at each. The schematic column is from `signoff run signoff/gotempsense_schematic.toml` in the same run, the same rows with all four blocks as schematics; the supply and enable rows run on the extraction only. The mismatch rows take samples 1 to 30 at tt, which are other draws on the extraction than on the schematic.

| Row | Limit | Extracted, worst | Schematic, worst | Where | Status |
|---|---|---|---|---|---|
| VOUT against 3.00 mV/K x T, typical | at most 3 % | 0.526 % | 0.526 % | tt | met |
| VOUT against 3.00 mV/K x T, every corner | at most 3 % | 0.657 % | 0.612 % | ss | met |
| Slope, -40 to 125 C, untrimmed | 2.91 to 3.09 mV/K | 3.0084 mV/K | 3.0084 mV/K | ff | met |
| Deviation from the best-fit line | at most 0.5 K | 0.310 K | 0.307 K | ff | met |
| Error at -40 C after the 27 C correction, mean and 3 sigma | within +-3.0 K | 1.55 K | 1.88 K | tt, 30 samples | met |
| Error at 125 C after the 27 C correction, mean and 3 sigma | within +-3.0 K | 2.19 K | -2.23 K | tt, 30 samples | met |
| Output noise, 10 Hz to 10 kHz | at most 0.08 K rms | 0.0502 K | 0.0502 K | tt | met |
| Loop phase margin | at least 55 deg | 69.3 deg | 74.4 deg | ff, 125 C | met |
| Start-up settle time, slowest of five starts | at most 40 us | 34.0 us | 26.2 us | ss, -40 C (extracted), ss, 125 C (schematic) | met |
| Supply current, enabled | at most 60 uA | 26.7 uA | 26.7 uA | tt | met |
| Python model against the transistors | at most 0.2 K | 0.0035 K | 0.0034 K | ff | met |
| Amplifier input offset, sigma (project row) | at most 0.5 mV | 0.190 mV | 0.151 mV | tt, 30 samples | met |
| VG overshoot after a 50 nA step into VB (project row) | at most 16 % | 11.2 % | 7.9 % | ff, 125 C | met |
| Supply current with EN low (project row) | at most 100 nA | 6.5 nA | 5.6 nA | tt | met |
| Model's slope (project row) | 2.91 to 3.09 mV/K | 3.0084 mV/K | 3.0084 mV/K | ff | met |
| Model against the transistors, the project's own bound | at most 0.05 K | 0.0035 K | 0.0034 K | ff | met |
| Tail, pair and MP3 VSD - VDSAT (project rows, schematic only) | at least 0.07 V | | 0.144, 0.347, 0.149 V | ss, ff, ss | met |
| MP3 VSD - VDSAT at 1.62 V, 125 C (project row, schematic only) | at least 0.1 V | | 0.133 V | ff | met |
| Supply change of VOUT over 1.62 to 1.98 V (project row) | at most 0.3 K | 0.274 K | | ff | met |
| Corrected errors at 1.62 V, cold and hot (project rows) | within +-3.0 K | 1.47 K, -2.16 K | | tt, 30 samples | met |
| Corrected errors at 1.98 V, cold and hot (project rows) | within +-3.0 K | 1.56 K, 2.27 K | | tt, 30 samples | met |
| Supply step 1.62 to 1.98 V and back in 1 us, settle (project row) | at most 40 us | 32.8 us | | ss | met |
| Start-up leg stays off through the step (project row) | at least 0 V | 0.142 V | | ss | met |
| Supply current with EN low, every corner (project row) | at most 2 uA | 1.05 uA | | ff | met |
| EN held at 0.3 to 0.8 of VDD: VOUT peak to peak (project row) | at most 1 mV | 0.002 mV | | ss | met |
| EN held at 0.3 to 0.8 of VDD: off, or error (project row) | at most 3 % | 0.66 % | | ss | met |
| EN held at 0.3 to 0.8 of VDD: trigger crowbar current (project row) | at most 5 uA | 1.41 uA | | ff, 0.3 of VDD | met |
| EN rising over 1 ms, settle after the upper threshold (project row) | at most 40 us | 34.7 us | | ss | met |
| Trigger hysteresis (project row) | at least 0.1 V | 0.234 V | | ff | met |
| Shift of VOUT under 50 mV of supply ripple, 0.1 to 2 MHz (project row) | within +-0.2 K | -2.09 K | | ss, 300 kHz | pending |
| Gain from the supply to VOUT, 10 Hz to 10 MHz (project row) | at most 0 dB | +10.3 dB | | ff | pending |

The start-up row times five starts at each corner and at -40, 27 and 125 C: the first supply ramp, restarts after the supply has been at 0 V for 20 us and for 200 us (EN tied to the supply), and EN rising after 50 us low and after a long time low. The slowest restart is 31.3 us at ss, -40 C, against 31.2 us for the first ramp there (the same CI run, extracted).

Over 300 samples at tt the error after correction has mean + 3 sigma of 1.93 K at -40 C and 2.32 K at 125 C at 1.8 V, and 2.73 K at 125 C when the correction and the reading are both at 1.62 V (`make mismatch`, extracted core and amplifier); `doc/design_notes.md` gives the spread by source and the attempts that led here. The stretch rows are printed and gate nothing: noise 0.050 K against 0.04 K, the corrected error against 2.0 K, and the supply rejection against -20 dB. The first two are out of reach with the kit's models by analysis (the pnp XTI mismatch alone is 1.95 K at 3 sigma hot, and the pnp flicker noise alone 0.039 K).

`signoff/pending` holds the two supply-ripple rows, missed after four recorded attempts with their best figures and the analysis, and the parts of the next issue that are not built yet (ptat_output and ptat_startup layouts, the top cell and its planted slip). Every configuration reads SIGNOFF PASS except `signoff/gotempsense.toml`, which reads SIGNOFF OPEN on those two rows. Supply ripple between about 50 kHz and 1 MHz reaches VOUT amplified: the datasheet's Supply rejection and ripple section gives the figures and what to do about it.

The drawn blocks pass DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/ptat_core.toml` and `signoff/ptat_amp.toml`, which also hold the slope (core extracted) and the phase margin (amplifier extracted) at every corner.

| Block | Area | Worst figure of its own configuration |
|---|---|---|
| ptat_core | 11,602 um2 (budget 20,000) | slope 3.0083 mV/K at ff |
| ptat_amp | 49,833 um2 (budget 50,000) | phase margin 70.8 deg at ff, 125 C |

Plots of the layouts come with the datasheet.

### Supply sensitivity

The core's mirrors drive VA and VB through drain strings that keep them as near the edge of saturation as the output mirror, so the three follow the supply together. From the transfer bench of the CI run (extracted), the largest change of VOUT over 1.62 to 1.98 V at -40, 27 and 125 C is 0.25 K at tt, 0.23 K at ss and 0.27 K at ff (1.09 to 1.21 K in the first release). With no mismatch at tt the corrected error at 125 C is -0.35 K with the correction and the reading both at 1.62 V, +0.06 K at 1.8 V and +0.14 K at 1.98 V.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the pnp collectors (substrate) |
| EN | input | logic in the VDD domain into a Schmitt trigger (thresholds 0.41 to 0.91 V over corners and crossings, at least 0.23 V of hysteresis). High runs the sensor; low pulls VG to VDD and VOUT to VSS and leaves only leakage (6.5 nA at tt, 27 C, and 1.05 uA at ff, 125 C) |
| VOUT | output | 3.00 mV/K x T through the 180 kOhm output resistor. Load it with the ADC input only (5 pF), since any DC load changes the gain |

## Use

The project needs a machine with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command, which this project needs and does not ship. `signoff run` judges every row of the specification at every corner and ends with one line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Both commands below install the Python packages that they need (numpy, pytest, gdstk, matplotlib) on their first run and build the layouts. Simulate the IP at the typical corner and print VOUT against temperature:

```
make sim
```

Run the tests and the whole sign-off of every configuration, as CI does:

```
make test
```

Other targets, which CI does not run:

| Target | Does |
|---|---|
| `make layout` | writes `build/gds/ptat_core.gds` and `build/gds/ptat_amp.gds` from their scripts |
| `make mismatch` | the transfer bench over 300 samples at tt, with the statistics of samples 1 to 30 and 1 to 300 |
| `make crossings` | the transfer, loop and start-up benches at the crossings of process, supply and passives, and the supply and enable benches at sf and fs, into `build/crossings.txt` |
| `make gmid` | the gm/ID tables that the blocks were sized from, under `build/gmid/` |
| `make model-records` | the model bench with 300 mismatch samples of the blocks: the predicted spread against temperature and the resolution against averaging time, into `build/datasheet/model/records.md` and two plots in `doc/img/` |
| `make curves` | the runs behind the datasheet's curves, the supply rejection among them, and the plots in `doc/img/` (reads the runs of `make mismatch`) |
| `make datasheet` | writes the characteristics table of `doc/datasheet.md` from the sign-off runs that `make test` leaves |
| `make interface` | the ADC interface, supply sensitivity and disabled current runs behind the datasheet, into `build/datasheet/interface/` (reads the runs of `make mismatch`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | the four blocks and the top cell `gotempsense`, as SPICE subcircuits |
| `layout/` | the gdstk scripts of ptat_core and ptat_amp and their shared primitives |
| `benches/` | the ngspice testbenches (transfer, noise, loop, startup, supply, devices, and for the supply and EN: ripple, psrr, linestep, enable, enable_ramp) and their post-processing |
| `gotempsense/measure.py` | the measurements that the benches, the tools and the tests share |
| `model/` | the Python model of error and noise (`equations.py`, `blocks.py`) and its sign-off bench (`bench.py`, decks in `benches/model/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the offset read-back on the transistors, and the planted faults |
| `tools/` | the gm/ID sweep, the core and output netlist writer, the crossings corners, the mismatch summary, and the datasheet's plotters, collectors and table writer |
| `doc/` | the datasheet, its plots (`doc/img/`), the design notes and the design review |
