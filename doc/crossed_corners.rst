Crossed corners
===============

The three locked corners pair slow transistors with low supply, cold and slow passives, and fast
transistors with high supply, hot and fast passives. The specification's ranges also allow the
crossings below, and ``make crossed`` runs each block's shortest bench once at each of them
(benches/crossings.toml, benches/crossed.sh). The step bench runs at 10 MS/s, where the off time is
shortest, and stands for the blocks that have no bench of their own (th_bootswitch, th_switches and
th_drivers). th_ota, th_cmfb and th_caps are simulated as their extracted layouts, the other blocks
as schematics. The figures below come from one ``make crossed`` on commit 9572199, on 2026-12-20,
which ran end to end in 3.2 minutes with eight jobs and exited 0. These runs are outside CI.
Commit 74c4f4e then removed the 1 TOhm shunt from the simulator options, which moved the figures
at ss_cold by less than 10 uV. The crossings were not run again after it.

``make crossed`` ran again on commit 6f970ab, on 2026-12-21, with th_switches and th_bootswitch
drawn and extracted as well, in 5.9 minutes with four jobs. It exited 1: th_ota's own loop bench
(th_ota.toml, whose bias comes from reference currents set by the supply alone) gave a phase margin
of 53.5 deg at ff_passives_slow, under the 55 deg of the row. The whole circuit's loop bench, with
th_bias itself, gave 59.5 deg at that crossing and at least 64.0 deg at the others, and th_ota's
own bench at least 66.8 deg at the others. The step bench at 10 MS/s gave a settle error of at most
0.127 mV (ss_hot), an output common-mode error of at most 23.5 mV (fs_hot) and a tail gate kick of
at most 1.29 mV (fs_hot); the replicas settled within 1.046 us (ss_hot); th_cmfb's sense gain was
at least 0.701 and th_caps held 910.8 to 1110.9 fF a side. The table below is still that of commit
9572199. The miss of th_ota's own bench at ff_passives_slow is open: its reference currents do not
follow the slow passives as th_bias's do, and this has not been looked into further.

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
     - 60.0 deg, ff_passives_slow
     - 60.0 to 70.6 deg
   * - loop
     - cm_pm_deg (cm_phase_margin)
     - at least 45 deg
     - 135.4 deg, ss_passives_fast
     - 135.4 to 150.0 deg
   * - loop
     - dc_gain_db (no row; 60 dB is a target)
     -
     - 55.1 dB, sf_hot
     - 55.1 to 63.9 dB
   * - step
     - settle_mv (settle)
     - at most 0.5 mV
     - 0.145 mV, ss_hot
     - 0.006 to 0.145 mV
   * - step
     - cm_error_mv (output_common_mode)
     - at most 30 mV
     - 23.9 mV, ss_passives_fast
     - 7.1 to 23.9 mV
   * - step
     - vbp_kick_mv (tail_gate_kick)
     - at most 2 mV
     - 1.33 mV, fs_hot
     - 0.39 to 1.33 mV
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

No block stopped working at a crossing, and every row was met.

The first run of these benches, on commit 53cfd8c, missed the output common mode at sf_hot and
fs_hot (36.2 and 37.8 mV). Each run's first frame came out 10 to 20 mV worse than its second,
because ngspice's operating point was not the reset state and because the on edge pulls the
first-stage load gate g1 below its level in the hold. The harness now starts from the reset state,
and vpre sits above g1's level in the hold so that the preset meets that step (Design notes, section
"Idle state, bias lines and output common mode"). With the MIM compensation that th_ota had before commit
53cfd8c, the tail gate line also missed at sf_cold and fs_cold (2.3 and 2.5 mV).

vpre now comes within 5 mV of its level 1.046 us after the supply ramp at ss_hot, 104 ns inside
the row replica_startup, and the worst phase margin (60.0 deg at ff_passives_slow) stands 5 degrees
above its row. No crossing was added to the project's configuration, because the locked corners
apply to every row and a crossing there would rerun every bench.
