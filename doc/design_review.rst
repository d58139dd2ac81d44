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
