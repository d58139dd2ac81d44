Crossed corners
===============

The three locked corners pair slow transistors with low supply, cold and slow passives, and fast
transistors with high supply, hot and fast passives. The specification's ranges also allow the
crossings below, and ``make crossed`` runs each block's shortest bench once at each of them
(benches/crossings.toml, benches/crossed.sh). The step bench runs at 10 MS/s, where the off time is
shortest, and stands for th_drivers, which has no bench of its own. th_ota, th_cmfb, th_caps,
th_switches and th_bootswitch are simulated as their extracted layouts, th_bias and th_drivers as
schematics. These runs are outside CI.

The figures below come from one ``make crossed`` on commit 85d85ed, on 2026-12-21, which ran end to
end in 5.4 minutes with four jobs and exited 0, and from the runs of th_switches' and
th_bootswitch's own benches that the next commit added to it, made the same way on the same
netlists (both exited 0). Every row was met at every crossing.

th_ota's own loop bench feeds its bias lines from current sources, because its configuration holds
drawn blocks only. Each corner names the currents that th_bias gives at it (operating point of
th_bias alone, schematic). Before commit 85d85ed the bench chose them by the supply alone, so a
crossing got the currents of the locked corner with its supply: at ff_passives_slow the fast
corner's 6.39 uA core current instead of th_bias's 4.96 uA, and a phase margin of 53.5 deg, under
the row's 55 deg (make crossed on commit 6f970ab). With th_bias's own currents the bench gives
59.3 deg there, and the whole circuit's loop bench, with th_bias itself, 59.4 deg.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 22 14 10 10 14 30

   * - Name
     - Transistors
     - Supply
     - Temperature
     - res, cap
     - Why
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slow and hot, the bias at its weakest gm
   * - ff_low_cold
     - ff
     - 1.08 V
     - -40 C
     - bcs
     - fast transistors at low supply
   * - sf_cold, sf_hot
     - sf
     - 1.08 V
     - -40 C, 85 C
     - typical
     - NMOS slow against PMOS fast
   * - fs_cold, fs_hot
     - fs
     - 1.08 V
     - -40 C, 85 C
     - typical
     - NMOS fast against PMOS slow
   * - ss_passives_fast
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow transistors with fast passives
   * - ff_passives_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - fast transistors with slow passives

Results
-------

Each row gives the worst crossing and the spread over all eight.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 26 24

   * - Bench
     - Figure (row)
     - Limit
     - Worst crossing
     - Range over the crossings
   * - startup
     - time_us (bias_startup)
     - at most 1 us
     - 0.558 us, ss_hot
     - 0.411 to 0.558 us
   * - startup
     - replica_us (replica_startup)
     - at most 1.15 us
     - 1.046 us, ss_hot
     - 0.647 to 1.046 us
   * - loop
     - pm_deg (phase_margin)
     - at least 55 deg
     - 59.4 deg, ff_passives_slow
     - 59.4 to 68.8 deg
   * - loop
     - cm_pm_deg (cm_phase_margin)
     - at least 45 deg
     - 134.3 deg, ss_passives_fast
     - 134.3 to 147.3 deg
   * - loop
     - dc_gain_db (no row; 60 dB is a target)
     -
     - 55.1 dB, sf_hot
     - 55.1 to 63.9 dB
   * - th_ota's loop
     - pm_deg (th_ota's phase_margin)
     - at least 55 deg
     - 59.3 deg, ff_passives_slow
     - 59.3 to 68.7 deg
   * - step
     - settle_mv (settle)
     - at most 0.5 mV
     - 0.128 mV, ss_hot
     - 0.028 to 0.128 mV
   * - step
     - cm_error_mv (output_common_mode)
     - at most 30 mV
     - 23.2 mV, fs_hot
     - 10.5 to 23.2 mV
   * - step
     - vbp_kick_mv (tail_gate_kick)
     - at most 2 mV
     - 1.24 mV, fs_hot
     - 0.43 to 1.24 mV
   * - cmfb
     - cm_gain (th_cmfb's cm_gain)
     - at least 0.68
     - 0.701, ff_low_cold
     - 0.701 to 0.764
   * - cmfb
     - dm_gain_mv (th_cmfb's dm_gain)
     - within 1 mV
     - 0.0046 mV, ff_passives_slow
     - 0.0003 to 0.0046 mV
   * - caps
     - cap_p_ff and cap_n_ff
     - 880 to 1120 fF
     - 1110.9 fF, ss_hot and ff_passives_slow
     - 910.8 to 1110.9 fF
   * - caps
     - cap_diff_ff
     - at most 2 fF
     - 0 fF
     - 0 fF
   * - switches_ron
     - flip_ron_ohm (th_switches' flip_ron)
     - at most 1 kOhm
     - 797 ohm, ss_passives_fast
     - 199 to 797 ohm
   * - switches_ron
     - reset_ron_ohm (th_switches' reset_ron)
     - at most 300 ohm
     - 250 ohm, ss_passives_fast
     - 57 to 250 ohm
   * - ron
     - ron_spread_pct (th_bootswitch's ron_spread)
     - at most 40%
     - 34.4%, ss_passives_fast
     - 10.0 to 34.4%

No block stopped working at a crossing, and every row was met.

The first run of these benches, on commit 53cfd8c, missed the output common mode at sf_hot and
fs_hot (36.2 and 37.8 mV). Each run's first frame came out 10 to 20 mV worse than its second,
because ngspice's operating point was not the reset state and because the on edge pulls the
first-stage load gate g1 below its level in the hold. The harness now starts from the reset state,
and vpre sits above g1's level in the hold so that the preset meets that step (Design notes, section
"Idle state, bias lines and output common mode"). With the MIM compensation that th_ota had before commit
53cfd8c, the tail gate line also missed at sf_cold and fs_cold (2.3 and 2.5 mV).

vpre comes within 5 mV of its level 1.046 us after the supply ramp at ss_hot, 104 ns inside
the row replica_startup, and the worst phase margin (59.3 deg on th_ota's own bench at
ff_passives_slow) stands 4.3 degrees above its row. The bootstrapped switch's spread is widest
at ss_passives_fast (34.4% against 30.4% at ss_cold), where the fast MIM corner makes the boost
capacitor smallest at the cold threshold, so its row is now judged at every locked corner and not
at ss_cold alone. No crossing was added to the project's
configuration, because the locked corners apply to every row and a crossing there would rerun
every bench.
