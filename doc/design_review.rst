Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. A second reading of the plan added four cases (R1 to R4). A review of the revised
plan, which added the layout and new error targets, found cases 11 to 14, and a review of the
first cut found R5 to R8. The change of the mirrors and the input pair (mirror L 4.5, pair 1536/4
with its wells on VDD, Rz 145 kOhm) was reviewed once more by working it through the sign-off corners and every crossing on the
schematic, and through seven of them with the amplifier extracted; that review found R9 to R14.
The Python model, its bench, the planted model fault and the draft datasheet were reviewed by
reading them in full, rerunning their tests, checking sample figures against the run files and
running the model bench once on a copy with the fault planted; that review found R15 to R33
(R24, R29, R30, R31 and R33 are grouped below). The plan of the second release was reviewed
against runs of the landed design on the extraction; findings 15, 16, 18 and 19 of that review
and its failing cases (S1 to S5) are below, with what the redesign for the supply and EN made of
them. The redesign itself (commit 7c55d93) was reviewed before it was drawn, given only the
specification, the plan and the change, with runs on the schematic at the worst corners and under
ripple, and scratch decks for short EN pulses, supply dips, slow ramps and the floor current; that
review found V1 to V7. Each line gives the failing
case, its severity, what was done about it and the bench or run that covers it. Figures from runs
are in ``doc/design_notes.md``, which names each run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Input pair out of headroom at ss, 1.62 V, -40 C in moderate inversion: VA + VSG + tail
       VSD,sat reaches 1.64 to 1.70 V.
     - serious
     - Pair in weak inversion, tail VSD,sat at most 0.12 V, tail gate from VBP.
     - ``transfer`` prints the least VSD - VDSAT of tail and pair over the sweep at each corner.
   * - 2
     - Pair in triode at ff, 125 C, where the nfet load's VGS in strong inversion exceeds VA + VSG.
     - serious
     - Load and second-stage NMOS in weak inversion at matched density.
     - ``transfer`` prints the least pair and load VSD - VDSAT at ff.
   * - 3
     - No systematic mean in the error budget. The pnp's knee current and Early voltage give
       +1.8 K hot, and MP3's channel-length modulation against MP2 adds -186 lambda K.
     - serious
     - Mirror L and degeneration chosen so that the two cancel.
     - ``transfer`` at tt with no mismatch (error_cold, error_hot); one run with MP3's L changed.
   * - 4
     - The W0p68L0p68 pnp runs near its knee current and bends the transfer by about 3 K.
     - serious
     - W3p40L3p40 for all nine units.
     - One transfer run at tt with each unit.
   * - 5
     - pnp XTI mismatch survives the 27 C correction (0.62 K sigma).
     - serious
     - Budgeted; amplifier offset target 0.27 mV. The 2.0 K stretch row is out of reach.
     - ``error_cold`` and ``error_hot`` over 30 samples; 300-sample make target.
   * - 6
     - Noise budget under-weighted MP1 and MP2 and left out pnp flicker noise.
     - serious
     - Rebudgeted with MP2 at 1.48 and MP1 at 0.48 of MP3's weight.
     - ``noise`` prints each device group's share.
   * - 7
     - Regular pfet_01v8 mirrors put VG near 0.2 V at ss, -40 C, in triode for the second stage.
     - serious at ss
     - MP1 to MP3 and the bias device are pfet_01v8_lvt.
     - ``transfer`` prints the VG range.
   * - 8
     - Crossover too close to the VB pole at ff, 125 C (about 38 degrees before Rz).
     - moderate
     - Crossover at most 0.4 MHz with the VB pole three times higher, Cc at most 5 pF.
     - ``loop`` prints crossover, phase margin and VB pole at each corner and temperature.
   * - 9
     - The start-up bench cannot confirm the margin, since the output pole hides the ringing.
     - moderate
     - A 50 nA step into VB, overshoot read on VG.
     - ``startup`` prints step_overshoot at each corner and temperature.
   * - 10
     - An amplifier offset bench without the loop has no bias.
     - moderate
     - Offset read in the loop as VA - VB at 27 C.
     - ``tests/test_offset_spice.py`` reads a 1.00 mV series source back in both polarities.
   * - R1
     - Mirror drift under mismatch needs far more gate area than the planned 3 pF on VG allows,
       and enlarging the mirrors after the loop is designed pulls the VG pole down to crossover.
     - serious
     - Mirrors sized first (430/6 on 28.7 kOhm, 2,580 um2 each, drift 0.15 K sigma at 125 C),
       using degeneration rather than area alone. The amplifier was then sized against the
       14 pF on VG.
     - ``loop`` at every corner and temperature; ``error_hot`` over 30 samples.
   * - R2
     - No start begins from the long-disabled state, so a dead or weak start-up leg can pass.
     - serious
     - ``startup`` simulates a second copy whose operating point is taken with EN low, then
       raises EN. It found a slow recovery at ss (43 to 54 us), mended by presetting the Miller
       capacitor while EN is low.
     - ``startup`` (settle_disabled) at every corner and temperature.
   * - R3
     - A loop that never starts reads a settle time near zero and passes.
     - serious
     - The start-up post-processing fails the run unless each settled VOUT lies within 3 % of
       3.00 mV/K x T at that temperature.
     - ``tests/test_posts.py`` (a record whose output stays at 0 V must fail).
   * - R4
     - The closed-loop step that checks the margin is held to no limit.
     - moderate
     - A project row holds step_overshoot to 16 %, the overshoot that 55 degrees gives in this
       loop at tt, 27 C (found by stepping Rz). With Rz shorted it reads 19 %.
     - ``startup`` (step_overshoot) at every corner and temperature; the shorted-Rz fault.
   * - 11
     - The first error targets (offset sigma 0.2 mV, hot mean +0.2 K) give 2.98 K at 125 C on the
       30 sign-off samples, 0.02 K inside the limit, because those samples draw more offset and
       pnp spread than the population.
     - serious
     - Targets set on the 300-sample population: hot mean within +-0.1 K with no mismatch, and
       mean + 3 sigma at most 2.5 K at both ends.
     - ``make mismatch`` (300 samples, recorded in the design notes); rows ``error_cold`` and
       ``error_hot`` in every CI run.
   * - 12
     - Reaching 0.2 mV of offset by pair area alone (2.7 times) would push the ss, -40 C start-up
       to 42 to 45 us and bring the VB pole toward crossover.
     - serious
     - The spread was decomposed by mismatch group first. The mean was the cheapest lever (mirror L
       6 to 4.5); the pair grew only 1.6 times, with its start-up cost measured at ss.
     - ``startup`` and ``loop`` at every corner and temperature; the decomposition table in the
       design notes.
   * - 13
     - With the drawn blocks simulated from their extraction, benches that probe devices fail,
       because the extraction renumbers devices.
     - serious
     - Benches behind locked rows read node voltages only. Device figures (saturation margins,
       noise shares) come from the ``devices`` bench, which runs only on the schematic.
     - ``signoff/gotempsense.toml`` (extracted) and ``signoff/gotempsense_schematic.toml`` in CI.
   * - 14
     - A fault that patches only a drawn block's schematic is hidden by the extraction of the clean
       layout, and a patch to a layout script does nothing without a rebuild.
     - serious
     - The shorted-Rz fault patches the schematic and the layout script together and rebuilds the
       layout; the layout fault patches the core script and rebuilds.
     - ``faults`` check of ``signoff/ptat_amp.toml`` and ``signoff/ptat_core.toml``.
   * - R5
     - The first cut's error at 125 C after correction is out of budget: mean +0.55 K and sigma
       0.83 K over 300 samples (3.05 K), 3.86 K on the sign-off samples.
     - serious
     - Mirror L 6 to 4.5 tilts the corrected error to zero at 125 C; the input pair grew from 640/6
       to 1536/4, with its wells on VDD, for 0.21 mV of offset sigma.
     - Rows ``error_cold`` and ``error_hot``; ``make mismatch``.
   * - R6
     - The skewed processes sf and fs were never run, at either supply end.
     - moderate
     - ``make crossings`` runs sf and fs at 1.62 V and 1.98 V with the passives high and low.
     - ``make crossings``, recorded in the design notes.
   * - R7
     - No figure shows the resistors' share of the output noise, or that the kit's poly resistors
       make noise at all.
     - moderate
     - The ``devices`` bench prints the shares of R1, R_out, the degeneration units and Rz.
     - ``devices`` in ``signoff/gotempsense_schematic.toml``.
   * - R8
     - The supply sensitivity of VOUT is not measured anywhere.
     - moderate
     - ``transfer`` repeats its sweep at 1.62 V and 1.98 V and prints the sensitivity at -40, 27
       and 125 C.
     - ``transfer`` at every corner; figures in the README.
   * - R9
     - At tt and 1.62 V the mean corrected error at 125 C is -0.69 K (it was -0.01 K with L 6).
       Over 300 samples its mean - 3 sigma is -3.15 K, and the sign-off's 30 samples read -3.56 K.
       MP3 has the least headroom there and loses current near the edge of saturation; the
       shorter mirror makes that worse.
     - serious if the error row applies at 1.62 V, moderate as the locked rows stand (tt at 1.8 V)
     - Not fixed in this release. Fewer degeneration units give MP3 headroom (four units with L 6.5
       bring the hot mean to -0.24, +0.06 and +0.13 K at 1.62, 1.8 and 1.98 V), but cut the
       phase margin to 46 degrees at ff and push the step overshoot past 16 %, which needs a new
       compensation. The supply dependence is given in the README.
     - Scratch ``transfer`` runs at tt, 1.62 V (300 and 30 samples) and at each supply end; the
       supply sensitivity printed by ``transfer`` at every corner.
   * - R10
     - The schematic configuration's 30 samples read 3.00 K at 125 C against 3.0 K. The plan
       asked for 0.3 K of margin on the sign-off samples.
     - moderate
     - No fix. The population is 2.38 K (schematic) and 2.48 K (extracted, ``make mismatch``);
       these 30 samples draw 0.29 mV of offset sigma against 0.215 mV for the 300. The extracted
       configuration's 30 samples read 2.12 K.
     - Rows ``error_hot`` in both configurations; ``make mismatch``.
   * - R11
     - The same supply effect at the other low-supply corners, with no mismatch: -0.82 K at ss,
       about -0.85 K at sf and fs at 1.62 V, -0.55 K at ff at 1.62 V (125 C).
     - minor
     - As R9; no row applies there.
     - ``make crossings`` (supply_error).
   * - R12
     - The stability margins shrank: at ss, 1.62 V with the passives low (-40 C) the extracted
       amplifier has 60.3 degrees and a step overshoot of 15.5 % against the project's 16 %, and
       the VB pole fell to 4.6 to 6.8 times crossover.
     - minor
     - Every row passes; the crossings record keeps the figures.
     - ``make crossings``; ``loop`` and ``startup`` at every corner and temperature.
   * - R13
     - Size comments left behind: the start-up replica still quoted the 430/6 mirror and a trip
       point of 0.11 to 0.32 of the running current (0.18 to 0.36 measured); R5 above named the
       768/8 pair.
     - minor
     - Comments corrected.
     - Reading ``ip/ptat_startup.spice`` and this table.
   * - R14
     - The current with EN low rose from 2.2 to 4.6 nA at tt and from 0.77 to 1.08 uA at ff,
       125 C, because the pair's wells now sit on VDD.
     - minor
     - Within the project's 100 nA row at tt; the ff figure is in the README.
     - ``supply`` (disabled_current) at tt.
   * - R15
     - The draft datasheet said the error rows hold at the supply in use; they are judged at 1.8 V, and at 1.62 V mean - 3 sigma at 125 C reaches -3.15 K (R9).
     - serious
     - The datasheet says where the rows are judged and gives the 1.62 V figure and its cause under Accuracy and Not verified.
     - Reading ``doc/datasheet.md``.
   * - R16
     - The planted slip was judged by the slope row alone, so the model bench never ran under it.
     - moderate
     - A project row ``model_slope`` on the model's slope and a second fault entry with the same patch that must fail it.
     - ``faults`` (short_output_string_model).
   * - R17
     - The model's noise density runs high above the loop's crossover (x5 at 1 MHz), so its resolution at 1 us read 123 mK against 95 mK from the whole circuit's density; three phrases on the noise sources were wrong.
     - moderate
     - The records add the whole circuit's density for averaging times up to 1 ms; the datasheet quotes both and names the sources from the devices bench.
     - ``make model-records``; ``tests/test_model_records.py``.
   * - R18
     - The two-sample test used white noise only, which a plain average also passes.
     - minor
     - A flicker case with the known floor of 2 ln2 A at two averaging times.
     - ``tests/test_model.py``.
   * - R19
     - Every test case had I1 = I2, so a ratio applied to the wrong junction would pass.
     - minor
     - A case with I1 = 1.02 I2 (delta VBE = VT ln 8.16), and written supply currents of 2.02 I2.
     - ``tests/test_model.py``.
   * - R20
     - The term-by-term spread and the seed ranges had no test.
     - minor
     - Tests of a known offset landing in the offset term alone, a drifting MP1 ratio in the mirrors term alone, and disjoint seed ranges.
     - ``tests/test_model.py``.
   * - R21
     - The characteristics table skipped an empty value, and its tests fed both netlists the same run.
     - minor
     - An empty value fails; a test gives each netlist its own values.
     - ``tests/test_datasheet_table.py``.
   * - R22
     - Three datasheet claims had no run behind them (a count of untrimmed samples beyond 3 %, the split of the untrimmed spread, the zero's half-plane).
     - minor
     - Reworded to what the runs show.
     - Reading ``doc/datasheet.md``.
   * - R23
     - An integrator would miss: what is not drawn, unchecked antenna and density rules, VOUT with EN low, AC supply rejection, the EN load.
     - minor
     - Listed under Not verified.
     - Reading ``doc/datasheet.md``.
   * - R24, R29, R30, R31, R33
     - The model repeated the gain correction of ``gotempsense/measure.py``; its offset check read as a servo check; the sweeps, the MP1 ratio iteration and a non-finite delta VBE were not checked; the term labels were loose; the records took their seeds from the code rather than the run.
     - minor
     - The model reads the correction from ``measure``; the offset has a 3 mV bound; the grids, the iteration's settling and finite residuals are checked; the records store and print their seeds and say what each term holds.
     - ``tests/test_model.py``, ``tests/test_model_records.py``.
   * - R25, R26
     - Wording and rounding: runs not named, the R_out source, one current and one excursion rounded twice, the gain margin quoted at one temperature only, the excursion rows not said how they were picked.
     - minor
     - Corrected in the datasheet.
     - Reading ``doc/datasheet.md`` against ``build/datasheet``.
   * - R27
     - The characteristics table needs both sign-off runs' values, which a partial run empties.
     - minor
     - ``make datasheet`` is run straight after full sign-off runs of both configurations.
     - ``make datasheet``.
   * - R28
     - The amplifier's servo and noise decks lacked the tight tolerances of the other model decks.
     - minor
     - Added.
     - ``model`` bench.
   * - R32
     - The model's agreement row (0.2 K) would let a model without the amplifier's offset through at ff (0.19 K); with the first seeds the model's core draws repeated the transistor run's (correlation 0.62 at 125 C).
     - minor
     - A project row ``model_agreement_margin`` holds 0.05 K; the seeds moved (correlation now 0.04, within its standard error).
     - ``model`` bench; design notes, Model.
   * - 15
     - The plan's rule that VA and VB see equal impedances cancels the loop's own feedback at
       crossover: 30 pF from VA and from VB to VSS took the ripple shift at ss, 2 MHz from -62.9
       to -7.5 K but the phase margin from 69.7 to 39.5 degrees.
     - serious
     - Rule replaced: no ripple current from VDD into VA or VB. The pair's wells sit on WELL
       (100 kOhm from VDD, XWELLCAP to VSS), and the bias filter returns to VDD. The shift at
       2 MHz is now -0.075 K at ss (schematic).
     - ``ripple``, ``loop`` and ``startup`` at every corner.
   * - 16
     - No capacitance from VG to VDD meets the margin, the supply step and a -20 dB rejection
       row together; the mirrors' degeneration cannot hold a 0.36 V step.
     - serious
     - Rejection row at 0 dB with -20 dB as a stretch; the replica of the start-up leg is
       degenerated and its sense node filtered. The 0 dB row is still missed (+9.6 dB at ff,
       596 kHz, schematic) after four recorded attempts and stays in ``signoff/pending``.
     - ``psrr``, ``ripple``, ``linestep`` and ``loop`` at every corner.
   * - 18
     - The off-current budget of 1 uA at ff, 125 C was already exceeded (1083 nA), and a trigger's
       input device would conduct just below its lower threshold.
     - moderate
     - Row of at most 2 uA at every corner with EN at 0 V, and a crowbar row of 5 uA. The IP draws
       1.04 uA at ff, 125 C with EN low, and at most 1.41 uA at any held EN level (schematic).
     - ``supply`` (disabled_current_corners), ``enable`` (enable_crowbar).
   * - 19
     - A 2.5 K target over 300 samples and a 0.3 K movement of the mean between supplies cannot
       both hold at 1.62 V.
     - moderate
     - Target of 2.8 K at the supply ends over 300 samples, 2.5 K at 1.8 V; rows of +-3.0 K on
       CI's 30 samples at each end.
     - ``make mismatch`` (design notes, Records of make mismatch); rows
       ``error_*_low_supply`` and ``error_*_high_supply``.
   * - S1
     - Ripple shift: 50 mV peak on the supply gave -4.6, -22.0 and -53.2 K at tt (100 kHz, 1 MHz,
       2 MHz) and -74 K at ss, 2 MHz.
     - serious
     - Wells on WELL and the bias filter to VDD (finding 15). Now within 0.2 K at 1 and 2 MHz at
       every corner; at 100 kHz -0.73 K at ss and -0.21 K at tt (schematic), pending after four
       attempts (design notes, Supply ripple).
     - ``ripple`` at every corner and frequency.
   * - S2
     - Rejection peak above 0 dB from about 50 to 700 kHz (+7.4, +8.7, +7.3 dB).
     - serious
     - Not fixed; finding 16 and the attempts in the design notes. Filtering MP3's gate alone
       met the row but read cold under ripple, so it was reverted.
     - ``psrr`` at every corner.
   * - S3
     - Supply step 1.98 to 1.62 V in 1 us: VOUT dipped by 0.5 to 0.77 V and the start-up leg fired
       at ss.
     - serious
     - Degenerated replica and filtered sense node; the bias filter at 8 pF holds the tail
       current through the falling edge. The leg stays off (sense_margin at least 0.20 V) and VOUT
       settles within 30.3 us at every corner (extracted).
     - ``linestep`` at every corner.
   * - S4
     - R9: corrected error at 125 C of -0.69 K at tt, 1.62 V with no mismatch, mean - 3 sigma
       -3.15 K over 300 samples.
     - serious
     - Drain strings of 26 1/2 units lift MP1 and MP2 to VOUT's level, so the three mirrors follow
       the supply together. With no mismatch at tt the hot error is now -0.35 / +0.06 / +0.14 K at
       1.62 / 1.8 / 1.98 V and supply_error 0.23 to 0.27 K (schematic).
     - ``transfer`` rows at each supply end; ``make mismatch``.
   * - S5
     - EN held at 0.4 to 0.7 of VDD gave VOUT 30 % wrong or a relaxation oscillation; EN rising
       over 1 ms gave 300 us of pulses.
     - serious
     - A Schmitt trigger in ptat_startup drives every power-down device from ENABLE and DISABLE.
       Thresholds 0.42 to 0.80 V, hysteresis 0.23 to 0.34 V, VOUT off or within 0.61 % at every
       level (schematic).
     - ``enable`` at 0.3 to 0.8 of VDD and ``enable_ramp``, every corner.
   * - V1
     - Supply ripple still reaches VOUT with gain at every corner. The ripple row sampled only
       100 kHz, 1 and 2 MHz, and missed its worst frequencies: -1.12 K at ss, 300 kHz, -1.12 K at
       tt, 500 kHz and -0.98 K at ff, 600 kHz. Above crossover Cc and XDRIVE hold VG toward VSS,
       so MP1 to MP3 carry about 30 % current modulation and rectify it.
     - serious
     - The ripple row now also runs at 300 and 600 kHz. The row and the rejection row stay in
       ``signoff/pending``; the cause is recorded as an open fault of the architecture (design
       notes, Open).
     - ``ripple`` at five frequencies and ``psrr``, every corner.
   * - V2
     - Start-up at ff, -40 C, 1.62 V took 35.5 us from the long-disabled state: after the kick,
       VOUT sat near 0 V from 27 to 34 us with the tail starved, and the floor current is 95 nA
       there against 237 nA at 1.98 V.
     - moderate
     - The hold now leaves 200 kOhm of the filter in, so the tail keeps its current through the
       undershoot, and the well switch has a dummy (tt, -40 C from 32.9 to 26.7 us). The case
       runs in ``make crossings`` (ff at 1.62 V).
     - ``startup`` at every corner; ``make crossings``.
   * - V3
     - The gain margin is about 6 dB at 125 C (5.96 dB at ff); the floor costs 1.2 dB there, and
       the step overshoot is 14.2 % against the project's 16 %.
     - moderate
     - The floor was kept at L 80 rather than enlarged. On the extraction the step overshoot
       then read 18.5 % at ff, 125 C, and Cc went from 4.93 to 5.8 pF: 11.2 % and 69.3 degrees
       there (extracted).
     - ``loop`` and ``startup`` (step_overshoot) at every corner.
   * - V4
     - The supply rows have little room: supply_error 0.274 K at ff against 0.3 K, one of 30
       samples at 0.311 K, error_hot_low_supply -2.71 K at 3 sigma.
     - moderate
     - Not changed; the row judges the circuit without mismatch, as the specification sets it.
       The 300-sample figures are in the design notes.
     - ``transfer``; ``make mismatch``.
   * - V5
     - The floor current moves VOUT by 0.016 to 0.044 K and the corrected error by at most
       0.013 K.
     - note
     - None needed.
     - Review scratch decks.
   * - V6
     - Comments disagreed with the runs: the floor is a tenth of the leg's current at ff, 125 C,
       not a quarter; HOLD rises 19 to 28 us after ENABLE; the filter capacitor is 2.9 to 4.6 pF
       at its bias, not 8 pF.
     - minor
     - Comments and notes corrected.
     - Reading ``ip/ptat_amp.spice`` and the design notes.
   * - V7
     - Passed: short EN pulses of 0.2 to 5 us, supply dips to 0.6 V for 3 us, supply ramps of
       40 us to 1 ms, EN held in the hysteresis band after being high, headroom at 1.62 V at ss,
       tt, ff, sf and fs (MP3 at least 0.133 V at 125 C), leakage into VBPFILTER, WELL, WELLGATE
       and SENSE at ff, 125 C.
     - none
     - None.
     - Review scratch decks (schematic).
   * - W1
     - Restarting after 20 or 200 us at 0 V, EN tied to the supply, took 42.3 us at ss: the
       hold delay stayed charged.
     - moderate
     - A reservoir-powered detector disables the IP as VDD falls: 31.3 us.
     - ``startup``, every corner.
