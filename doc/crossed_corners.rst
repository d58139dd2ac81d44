Crossed corners
===============

The three locked corners pair slow transistors with low supply, cold and slow passives, and fast
transistors with high supply, hot and fast passives. The specification's ranges also allow the
crossings below, and ``make crossed`` runs each block's shortest bench once at each of them
(benches/crossings.toml, benches/crossed.sh). The step bench runs at 10 MS/s, where the off time is
shortest, and stands for the blocks that have no bench of their own (th_bootswitch, th_switches and
th_drivers). th_ota, th_cmfb and th_caps are simulated as their extracted layouts, the other blocks
as schematics. The figures below come from runs of those benches on the design of commit 53cfd8c,
on 2026-12-20 (th_cmfb and th_caps from the run on commit 919b5f8, whose two blocks are the same).
These runs are outside CI.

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
     - 0.842 us, ss_hot
     - 0.518 to 0.842 us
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
     - 0.137 mV, ss_hot
     - 0.002 to 0.137 mV
   * - step
     - cm_error_mv (output_common_mode)
     - at most 30 mV
     - **37.8 mV, fs_hot (missed)**, and 36.2 mV at sf_hot (missed)
     - 11.0 to 37.8 mV
   * - step
     - vbp_kick_mv (tail_gate_kick)
     - at most 2 mV
     - 1.74 mV, ss_hot
     - 0.38 to 1.74 mV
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

No block stopped working at a crossing. One row of the project's own was missed, and it stands in
signoff/pending:

- The output common mode is 36 to 38 mV from vcm when the SAR samples at the skewed corners at 85 C
  and 1.08 V (sf_hot and fs_hot), against 23 mV at the worst locked corner. Its cause at these
  crossings was not traced. A suspect is the vbcm replica, whose NMOS and PMOS devices stand at
  other drain voltages than the second stage's, so that a skewed corner may move the two apart.

With the MIM compensation that th_ota had before commit 53cfd8c, the tail gate line also missed at
sf_cold and fs_cold (2.3 and 2.5 mV). The PMOS compensation that replaced it holds every crossing.
The step bench's settle row, the only binding row run here, is met at every crossing with 3.6 times
margin. No crossing was added to the project's configuration, because the locked corners apply to
every row and a crossing there would rerun every bench.
