Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. A second reading of the plan added four cases (R1 to R4). Each line gives the failing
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
