# gotempsense

gotempsense is a PTAT temperature-sensing front end for a SKY130 power-management chip. It is analog hard IP that gives the chip's housekeeping ADC a voltage of 3.00 mV/K times the absolute temperature, 0.70 V at -40 C, 0.90 V at 27 C and 1.19 V at 125 C, from a 1.62 to 1.98 V supply. A ΔVBE core makes a PTAT current, a two-stage error amplifier with Miller compensation and a nulling resistor closes its loop, a start-up leg leaves the zero-current state, and a PMOS output mirror copies the current into a 180 kOhm res_high_po resistor.

```
                 VDD (1.62 to 1.98 V)
        +-----------+-------------+-----------------+------------------+
        |           |             |                 |                  |
 EN --->|      ptat_startup   ptat_amp          ptat_core          ptat_output
        |      pulls VG low   VA,VB in          MP1 MP2 (gate VG)   MP3 (gate VG)
        |      until the      VG out            Q1 x1 at VA         R_out to VSS
        |      core runs      Cc + Rz Miller    R1 + Q2 x8 at VB    
        |           |             |                 |                  |
        +-----------+---- VG -----+-----------------+                  +---> VOUT (ADC input, 5 pF)
                                   VA, VB from core to amplifier inputs
```

## Results

This is the first cut: every block is transistors with estimated wire loads, and nothing is drawn yet. Every figure below is from the schematic, from `signoff run signoff/gotempsense.toml` as `make test` runs it (its `spec/table.md`), at the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistance and capacitance) and ff (1.98 V, 125 C, low resistance and capacitance), with the temperature swept from -40 to 125 C in each.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VOUT against 3.00 mV/K x T, typical | at most 3 % | 0.218 % | tt | met |
| VOUT against 3.00 mV/K x T, every corner | at most 3 % | 0.322 % | ss | met |
| Slope, -40 to 125 C, untrimmed | 2.91 to 3.09 mV/K | 2.986 mV/K | ss | met |
| Deviation from the best-fit line | at most 0.5 K | 0.349 K | ff | met |
| Error at -40 C after the 27 C correction, mean and 3 sigma | within +-3.0 K | -1.68 to +2.25 K | tt, 30 samples | met |
| Error at 125 C after the 27 C correction, mean and 3 sigma | within +-3.0 K | -2.64 to +3.86 K | tt, 30 samples | missed, pending |
| Output noise, 10 Hz to 10 kHz | at most 0.08 K rms | 0.053 K | tt | met |
| Loop phase margin | at least 55 deg | 65.7 deg | ff, 125 C | met |
| Start-up settle time | at most 40 us | 32.8 us | ss, -40 C | met |
| Supply current, enabled | at most 60 uA | 25.5 uA | tt | met |
| Python model against the transistors | at most 0.2 K | not built | | pending |
| Amplifier input offset, sigma (project row) | at most 0.5 mV | 0.357 mV | tt, 30 samples | met |
| VG overshoot after a 50 nA step into VB (project row) | at most 16 % | 12.1 % | ff, -40 C | met |
| Supply current with EN low (project row) | at most 100 nA | 2.2 nA | tt | met |

The stretch rows are printed and gate nothing: noise 0.053 K against 0.04 K, and the corrected error reaching 2.25 K cold and 3.86 K hot against 2.0 K. Both stretch rows are out of reach with the kit's models by analysis (pnp flicker noise alone is 0.036 K, and the pnp XTI mismatch alone is 1.86 K at 3 sigma). What is still open is listed in `signoff/pending`, and `doc/design_notes.md` says why.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the pnp collectors (substrate) |
| EN | input | 1.8 V logic. High runs the sensor; low pulls VG to VDD and leaves only leakage (2.2 nA at tt, 27 C, and 0.77 uA at ff, 125 C) |
| VOUT | output | 3.00 mV/K x T through the 180 kOhm output resistor. Load it with the ADC input only (5 pF), since any DC load changes the gain |

## Use

The project needs a machine with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at every corner and ends with one line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Both commands below install the Python packages that they need (numpy, pytest) on their first run. Simulate the IP at the typical corner and print VOUT against temperature:

```
make sim
```

Run the tests and the whole sign-off, as CI does:

```
make test
```

`make gmid` writes the gm/ID tables that the blocks were sized from (under `build/gmid/`), and `make crossings` runs the transfer, loop and start-up benches at the crossings of the supply, process and passive ranges.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | the four blocks and the top cell `gotempsense`, as SPICE subcircuits |
| `benches/` | the ngspice testbenches (transfer, noise, loop, startup, supply) and their post-processing |
| `gotempsense/measure.py` | the measurements that the benches and the tests share |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the offset read-back on the transistors, and the planted fault |
| `tools/` | gm/ID sweep, the core and output netlist writer, and the crossings configuration |
| `doc/` | design notes and the design review |
