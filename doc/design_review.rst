Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked from the
specification and the plan alone, by hand calculation and the kit's process and model files. A second
review of the plan raised two more cases (R8 and R9). Each case below held for the plan as it then was,
and the design was changed at its cause. The last column names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every corner, full-scale sample at the end of the hold: sample and hold fell together, so the SAR
       sampled while the flip switches opened and their channel charge (2 to 17 fC) moved the output by
       2 to 19 mV/ns, depending on the signal.
     - serious
     - sample falls at k = 7.5, half a cycle before the flip switches open. Settling is judged at that
       edge (46.9 ns into the hold), and the benches read held values on a SAR model made of a kit-device
       transmission gate and 1 pF per side.
     - step and sfdr benches, which read the SAR capacitors when sample falls; the sequencer testbench
       checks that sample falls half a cycle before hold.
   * - R2
     - Every rise of ota_on, worst at ss_cold, 10 MS/s against 1.25 MS/s: gating the OTA at the gates of
       its current sources pushed 0.05 to 0.3 pC into vbp per pulse, so the currents started 5 to 60% low
       and recovered over 70 to 150 ns, eight times more often at the fast rate. The bias depended on
       the rate.
     - serious
     - Every OTA current is cut by a series switch at the source of its current source, so the gate
       lines keep their level.
     - power bench (ota_fast_ua and ota_slow_ua, the OTA current at the start of the hold at each rate);
       settle row at both rates.
   * - R3
     - ss_cold, step bench, both rates: with the second-stage gates clamped to vssa while off, each Miller
       capacitor needed about 24 ns of slewing at 21 V/us to come back, against 12.5 ns of lead, and the
       slew budget had assumed 60 V/us.
     - serious
     - While hold is low the first-stage outputs are tied together, balanced. While the OTA is off they
       sit at vpre, a replica of their operating level from th_bias, and for the two cycles that the
       OTA runs before the hold the loads act as diodes, so the stage starts the hold at its own
       level. They are released when hold rises. No node is clamped to a rail. The hold is budgeted
       as 3 ns to start, 12 ns of slewing at 21 V/us and 31 ns of linear settling.
     - settle row at ss_cold at both rates; the step bench prints start_mv, the differential output at
       the start of the hold.
   * - R4
     - ss_cold, sfdr bench, samples on the steep part of the tone, cycles N - 2 to N: the powered OTA saw
       up to 57 mV across floating summing nodes, saturated against a weak output reset, and at the flip a
       summing node could fall below vssa, where a low-Vth summing-node switch would leak charge from vcmi.
     - moderate
     - The preset of R3 keeps the OTA balanced until hold rises, the output reset is at most 300 ohm at
       ss_cold, and the summing-node switch stays a short, high-Vth NMOS.
     - sum_min_v of the sfdr bench (lowest summing-node voltage, every corner); sfdr row.
   * - R5
     - offset_sigma at ss_cold with the planned 4 um2 input pair: per-device mismatch had been read as pair
       mismatch and the 1/beta gain of the flip-around left out, giving 2.6 to 3.1 mV.
     - moderate
     - The budget is 1.25 x sqrt(pair^2 + loads^2) with pair W L of at least 12 um2 and NMOS loads of at
       least 16 um2 at a gm ratio of at most 0.5, aiming at 1.5 mV.
     - offset_sigma row (30 fixed-seed samples at 1.08 V, ss, -40 and 85 C).
   * - R6
     - ss_cold, output reset at 0.6 V and flip switch for outputs between 0.45 and 0.63 V: minimum-length
       devices have a threshold near 0.63 V there, so neither side of a transmission gate conducts.
     - moderate
     - Flip and output-reset switches are long-channel gates, flip Ron at most 1 kOhm over the range and
       reset Ron at most 300 ohm at ss_cold.
     - loop bench, which has the real flip switch in the feedback path; function row at ss_cold.
   * - R7
     - function row at ss_cold: the bias was allowed 5 us to start, and the bench held its levels after
       about 1 us.
     - moderate
     - Bias start-up is aimed at 0.5 us with the startup row's limit at 1 us, and the function bench
       releases reset 1 us after the supply ramp.
     - bias_startup and function rows.
   * - R8
     - Slow rate, tt: with only the tail and the PMOS loads cut, the second-stage NMOS devices kept their
       gates at vpre and drew their full current from vcm through the output reset, about 138 uW at the
       slow rate. The power bench read only vdda, so the ratio read 0.21 where it was about 0.5.
     - serious
     - The second-stage NMOS devices and the first-stage NMOS loads also get series switches at their
       sources, driven by ota_on, and the vpre replica copies that drop. The power figures count the
       power delivered by vcm and vcmi as well as by vdda.
     - power bench (fast_mw, slow_mw and ratio with the references counted).
   * - R9
     - sfdr bench: the SAR capacitors were reset to vcm while sample was low, which hides the memory of a
       real SAR load that keeps its charge. Going from -0.43 to +0.43 V between samples, charge sharing at
       the start of the hold adds 0.15 V to slew, and a 0.25 mV settling error grows about ninefold.
     - serious
     - The benches' SAR capacitors keep their charge while sample is low, and the step bench steps from a
       held -0.5 V to +0.5 V.
     - step bench (the settle figure comes from the sample after a held -0.5 V); sfdr row.

Review of the first build
-------------------------

After the first build, the idle-state change and the plan for the drawn core were reviewed the same
way, against the netlists as built (R10 to R13). The first build's own runs raised R14 to R18.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - ss_cold, th_ota alone in unity feedback with its output common mode at vcm: the PMOS pair's
       sources would need 1.15 V, above the 1.08 V supply, so a unity-feedback bench has no
       operating point.
     - serious
     - th_ota's own row is the phase margin of the hold-configuration loop bench, with th_ota
       drawn and the other blocks as they stand.
     - phase_margin of signoff/th_ota.toml (th_ota, th_cmfb and th_caps extracted, th_bias and
       th_switches as schematics).
   * - R11
     - Power-up with the clock stopped and rst_n released before the first edge: the rate
       registers had no reset, so the counter stayed unknown in RTL and the first frame ran at a
       random rate in silicon.
     - moderate
     - The rate synchroniser and the frame's rate register are reset by rst_n, and the first frame
       takes the rate one edge after the reset synchroniser lets go, when the pin seen on the first
       edge after release has passed both flops.
     - Icarus reset test, clock-stopped power-up at each rate: no unknown output, and the first
       hold on edge 2 + N - 8 (sequencer.reset_unknowns).
   * - R12
     - ff_hot, loop and step benches with the layouts in: the estimates of routes between blocks
       sat in th_ota, th_cmfb and th_caps and would have vanished with their schematics.
     - moderate
     - The routes between blocks are estimated in th_core's th_wires, which the loop bench shares.
       Each cell keeps only what its extraction holds.
     - loop and step benches on the extracted core; doc/wire_loads.rst compares each net.
   * - R13
     - ss_cold, function bench: the startup figure read the supply current, which settles while
       vpre still rises, and the first frame after reset is now judged.
     - moderate
     - The startup bench prints when vpre, vgcm and vbcm are within 5 mV of their final levels.
     - replica_startup (at most 1.15 us, the first OTA pulse of the function bench).
   * - R14
     - tt, function bench: the first held value after reset was 11 to 14 mV off, because every
       switch was open in reset, so the outputs and the cmfb node floated and their return at the
       first track kicked vpre and vbcm. The harness needed .ic lines to find an operating point.
     - serious
     - The phase clear, a registered output of th_sequencer that equals track in operation and is
       high in reset, closes the output reset and the CMFB refresh and reset. track_early is high
       in reset. The .ic lines are gone.
     - function and function_typical rows, which now judge the first frame after reset (at
       +0.45 V); the sequencer testbench checks clear.
   * - R15
     - Step bench: the output common mode drifted through the hold to 0.555 to 0.583 V at tt and
       0.50 to 0.57 V at ss_cold, depending on the sample.
     - moderate
     - Sense capacitors of 0.5 pF, 0.3 pF bypass capacitors across the first-stage sense
       resistors, a 0.4 um equalizer, and 0.8 pF Miller capacitors for the phase margin that the
       bypass costs. The cause is in doc/design_notes.rst.
     - output_common_mode (step bench, both rates) and output_common_mode_tone (sfdr bench), at
       most 30 mV from vcm when the SAR samples.
   * - R16
     - Every ota_on edge moved vbp by -60 and +73 mV at tt, and the compensation capacitor is
       exact at tt only, so the tail current at the start of the hold depended on the corner.
     - moderate
     - vbp is driven by a copy of the tail at ten times the core current, which recovers in a few
       ns, and the core keeps a quiet line of its own. The MIM compensation on on_b gave way to a
       PMOS channel, whose charge follows the tail's overdrive over the corners.
     - tail_gate_kick (step bench, both rates, at most 2 mV).
   * - R17
     - ss_cold, an over-range sample followed by in-range levels: 0.8 mV in the next held value,
       and the output common mode dipped to 0.48 V in that hold. The overrange bench (1.6 V
       differential, then +0.45 V) read 0.35 mV and a 46.6 mV common-mode error before the repairs.
     - moderate
     - The node that carries it over is the first stage's output pair, d1p and d1n, which the
       equalizer must clear in the six off cycles of a fast frame. With the 0.4 um equalizer of
       R15, the difference from the frame after a full-scale sample is 23 mV 14 ns before the
       hold, 2.5 mV at the hold, and 0.21 mV in the held value, with a 10.6 mV common-mode error.
       A direct d1p to d1n equalizer would clear it faster and is not drawn.
     - overrange bench and its row overrange_recovery (at most 0.5 mV, every corner).
   * - R18
     - ff_hot: the boosted gate of th_bootswitch stands 2.0 V above the substrate on three gates
       and one drain junction.
     - minor
     - None needed. With the channel formed the oxide sees the gate-to-channel voltage, and the
       junction sees 2.0 V reverse, against the ratings of the SG13G2 Process Specification,
       section 2.1 (NMOS): VGS at most 1.65 V at 125 C, and a source or drain junction breakdown
       of 12 V. The first build read at most vdda + 69 mV (1.39 V) between gate, drain and source;
       the stress bench of B4 reads more (1.437 V in the CI run named in the README).
     - device_stress (stress bench, B4 below); the datasheet states the ratings.
   * - R19
     - The crossings that the locked corners leave out (ss at 85 C, ff at 1.08 V and -40 C, sf and
       fs at 1.08 V and both temperature ends, passives against transistors).
     - moderate
     - Each block's shortest bench runs there through ``make crossed``, outside CI. The output
       common mode first missed its 30 mV at sf_hot and fs_hot (36 and 38 mV). With the harness
       starting from the reset state and vpre set above g1's level in the hold, every row holds at
       every crossing (23.9 mV at worst for the output common mode).
     - doc/crossed_corners.rst.

The built design of the third build was reviewed in turn, by reading its netlists, layout scripts,
benches and the waveforms of a clean-clone CI run, with a few runs of its own. Its findings carry
the review's numbers (B1 to B6 for the design, 16 for the plan's time budget). B3 and B5 belong
to later builds (the output common mode at its source, the OTA's input routes mirrored) and are
not repaired here. B5 was taken up once the sampler was drawn: th_ota's inputs and first-stage
drains now cross at the axis, and every coupling of inp and inn above 0.05 fF agrees within 3.4%
(Wire loads, section "Input routes of th_ota"). Four couplings under 0.035 fF still differ by more
than 5% and stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Every corner, sfdr bench read 1 ns after sample falls instead of just before: SFDR 51.9,
       52.4 and 56.2 dB at tt, ss_cold and ff_hot against 93.6, 78.2 and 92.7 dB as printed. The
       SAR model's transmission gate dumped signal-dependent channel charge on a grounded 1 pF
       after the instant at which the benches read.
     - serious
     - The SAR's input is modelled as a SAR is built: bottom-plate sampling onto 1 pF a side, its
       top plates released from its common mode at the fall of sample and its input switches
       opened after its own delay line of kit inverters. Every held value is read from the charge
       that the SAR keeps, by a charge readout after both switches are open. The step bench
       judges its hold against a repeat of the same step, and the overrange bench takes its
       over-range sample from rail to rail. The T/H's first-stage equalizers grew from 1 to 2 um
       to clear a saturated hold at ss_cold (doc/design_notes.rst).
     - settle, sfdr, settle_mismatch, offset_sigma, function, overrange_recovery, transfer_bend
       and model_agreement, all on what the SAR keeps; measure.py's tests of the read.
   * - B2
     - ss_cold, step bench with 10 mV of 24 MHz on vdda (vddd clean): the stretched +0.5 V hold
       moved 0.65 mV peak to peak against 0.03 mV without ripple, growing with the signal.
     - serious
     - A ripple bench runs the step levels with and without 10 mVpp on vdda at the frequency that
       the circuit rejects least (50 MHz, from a sweep of 1 to 50 MHz at ss_cold, doc/ripple.rst)
       and prints the largest change of a held value. It reads 0.246 to 0.297 mV on what the SAR
       keeps, so the circuit was not changed.
     - supply_ripple (at most 0.5 mV, every corner).
   * - B4
     - th_bootswitch with th_drivers at 1.32 V: xdischarge saw 1.433 V (ff_hot) and 1.440 V (ff
       at -40 C), xcharge about 1.42 V, against vdda + 69 mV (1.39 V) as documented.
     - minor
     - A stress bench with a row, device_stress, at most 1.65 V between gate, drain and source at
       every corner and at -40, 27 and 85 C. The figures are corrected in the datasheet and R18.
     - device_stress (stress bench). Gate to bulk is printed beside it and not judged
       (datasheet, Device voltages).
   * - B6
     - th_ota's pending row gave 'tool:' as its reason, though signoff did what its manual says:
       a row is extracted only when every cell of its bench is drawn, and the bench held th_bias
       and th_switches as schematics.
     - minor
     - th_ota.toml has a loop bench of its own (ota_loop) whose cells are all drawn (th_ota,
       th_cmfb, th_caps). Its bias lines come from reference currents into diode devices of
       th_bias's sizes, each the current that th_bias gives at the corner, and the hold configuration's switches are kit devices of th_switches'
       sizes in the deck. The loop analysis is shared with the whole circuit's loop bench.
     - th_ota.toml's row phase_margin, which ends SIGNOFF PASS; the pending row is gone.
   * - B7
     - ss_cold: a SAR whose top-plate PMOS opens first keeps a level-dependent kick and far less
       SFDR than the figures.
     - minor
     - Datasheet and README require NMOS first, as in the benches' SAR.
     - Datasheet, Interface to the SAR.
   * - 16
     - The plan's 0.8 to 1.6 CPU-minutes per simulated microsecond against the measured 2.5 to
       3, and CI at 42.8 to 49.9 minutes: the power bench's 8.77 us run and the model's planted
       fault (the whole model bench) each ended the check alone.
     - serious
     - The transient decks step at most 250 ps (KLU was tried and was slower,
       doc/simulation_time.rst). The power bench runs as two benches side by side, and the
       model's fault is aimed at the row transfer_bend on the short transfer run. The clock is a
       digital oscillator straight into the sequencer, which sets no analog breakpoint, and the
       co-simulation's delay of 300 ps exceeds the largest step. The relative tolerance is 5e-4
       (1e-3 moved the SFDR by 0.49 dB at ss_cold). The model bench runs its five
       simulations side by side, and the longest project rows come first.
     - The CI run named in the README, with its wall and CPU time.
