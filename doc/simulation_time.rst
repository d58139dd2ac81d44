Simulation time
===============

The whole-circuit transient sets a time point at every clock edge and bridged phase (about ten
points a cycle), and without a maximum step ngspice also caps its step at the deck's TSTEP. The
decks were written ``.tran 100p STOP``, which held every stretch between edges to 100 ps steps. They
are now written ``.tran 250p STOP 0 250p``. Each setting below was run on the step bench at
10 MS/s with th_ota, th_cmfb and th_caps extracted (merged fingers), one run a setting and corner,
on copies of the same working tree, while other runs shared the machine (load 9 to 13 on 8 cores),
so the CPU times carry a few percent of noise. CPU is the user time of ``signoff sim`` for that one
run.

.. list-table:: Step bench, 10 MS/s
   :header-rows: 1

   * - Setting
     - Corner
     - CPU
     - settle_mv
     - offset_mv
   * - ``.tran 100p STOP`` (before)
     - tt
     - 169 s
     - 0.035337
     - -0.10945
   * - ``.tran 250p STOP 0 250p`` (kept)
     - tt
     - 138 s
     - 0.035326
     - -0.11032
   * - ``.tran 500p STOP 0 500p``
     - tt
     - 130 s
     - 0.035072
     - -0.11425
   * - ``.tran 100p STOP`` (before)
     - ss_cold
     - 176 s
     - 0.26632
     - -0.26888
   * - ``.tran 250p STOP 0 250p`` (kept)
     - ss_cold
     - 145 s
     - 0.26573
     - -0.26978
   * - ``.tran 500p STOP 0 500p``
     - ss_cold
     - 140 s
     - 0.26381
     - -0.27420

A TMAX of 500 ps moved the offset by 5.3 uV at ss_cold, over the 5 uV allowed for the change, so
250 ps is kept: it moves every figure by at most 0.9 uV and saves 18% of the CPU. With TMAX at
500 ps, a TSTEP of 100 ps gave the same figures and time as 500 ps.

ngspice's KLU solver (``.options klu`` in the harness) was tried with a 100 ps step on the step
bench at tt, on the circuit before the equalizer change: the run had used 227 s of CPU and was
still running when it was stopped, against 105 s for the same deck without KLU. The tool notes
record a gain from KLU on the harness of the third build, which had no charge readout with its
ideal switches. KLU is not used.

SFDR
----

The sfdr bench was run the same way at tt and ss_cold. The SFDR moved by at most 0.011 dB, within
the 0.3 dB allowed. These runs shared the machine at a load of 12 to 14, which stretched their CPU
times well beyond those of a quiet machine.

.. list-table:: sfdr bench
   :header-rows: 1

   * - Setting
     - Corner
     - CPU
     - sfdr_db
     - sfdr_core_db
   * - ``.tran 100p STOP`` (before)
     - tt
     - 882 s
     - 87.230
     - 94.303
   * - ``.tran 250p STOP 0 250p`` (kept)
     - tt
     - 772 s
     - 87.230
     - 94.347
   * - ``.tran 100p STOP`` (before)
     - ss_cold
     - 947 s
     - 85.159
     - 81.334
   * - ``.tran 250p STOP 0 250p`` (kept)
     - ss_cold
     - 799 s
     - 85.148
     - 81.353

The digital clock and the relative tolerance
--------------------------------------------

With the charge readout each whole-circuit run got dearer again, and two more changes were
measured the same way. Both are in the harness and in ``signoff/trackhold.toml``.

The clock. The 160 MHz clock was an analog pulse with 100 ps edges, bridged into the sequencer.
Each of its edges is a breakpoint, after which ngspice restarts at a tenth of the gap to the next
one, so every edge cost about eight short steps whether or not the circuit moved: a quiet 25 ns
took 168 time points at the 250 ps step, against 100 without the clock, and a quiet frame at the
slower rates is nearly all such time. The clock is now an XSPICE digital oscillator (``d_osc``)
straight into the sequencer, so it sets no analog breakpoint. Its first version failed at ss_cold:
d_cosim runs Icarus at accepted time points only, and when it found a sequencer output further back
than its 100 ps delay it cut the step and reran, which moved Icarus's time backwards ("time reversal
in Icarus Shim VPI", the run void). The co-simulation's delay is now 300 ps, more than the largest
step of 250 ps, so every output is scheduled at its exact time and no step is cut, and the clock's
edges are 0.2 ns earlier (n*period - 0.05 ns), so that the phases leave the sequencer at
n*period + 0.25 ns as before. The analog clock's crossing was found at the first time point past
half the supply, which put its edges 14 to 20 ps after the ideal 0.15 ns; the sample falls now come
19 ps earlier than in the earlier runs.

The relative tolerance. ``reltol`` was 1e-4, from the early runs of this kit's MOS models that
stopped with 'timestep too small' (tool notes). On the sfdr bench at ss_cold the SFDR moved with it
(runs of the deck made by ``signoff sim`` on this commit, ngspice on one thread, four at a time on
the otherwise idle machine):

.. list-table:: sfdr bench, ss_cold
   :header-rows: 1

   * - Clock
     - reltol
     - CPU
     - sfdr_db
     - sfdr_core_db
   * - analog (before)
     - 1e-4
     - 1039 s (wall, eight runs at a time)
     - 85.178
     - 81.317
   * - digital
     - 1e-4
     - 734 s
     - 85.221
     - 81.392
   * - digital
     - 2e-4
     - 623 s
     - 85.295
     - 81.434
   * - digital (kept)
     - 5e-4
     - 498 s
     - 85.441
     - 81.424
   * - digital
     - 1e-3
     - 537 s (wall, eight runs at a time)
     - 85.671
     - 80.658
   * - analog
     - 1e-3
     - 502 s
     - 88.292
     - 80.701

A tolerance of 1e-3 moved the SFDR by 0.49 dB with the digital clock and by 3.1 dB with the analog
one, over the 0.3 dB allowed, so 5e-4 is kept (0.26 dB). With the kept settings, ``signoff sim``
gave the figures below (the sfdr bench at ss_cold is the kept run of the table above):

.. list-table:: Kept settings against the commit before them
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - Kept
   * - step, tt, 10 MS/s
     - settle_mv, offset_mv
     - 0.035367, -0.10954
     - 0.035208, -0.11048
   * - step, tt, 1.25 MS/s
     - settle_mv, offset_mv
     - 0.043431, -0.10961
     - 0.042572, -0.11063
   * - step, ss_cold, 10 MS/s
     - settle_mv, offset_mv
     - 0.26591, -0.26892
     - 0.26527, -0.26940
   * - step, ss_cold, 1.25 MS/s
     - settle_mv, offset_mv
     - 0.28471, -0.26892
     - 0.28381, -0.26940
   * - sfdr, tt
     - sfdr_db
     - 87.258
     - 87.216
   * - sfdr, ss_cold
     - sfdr_db
     - 85.178
     - 85.441

Every settle and offset moved by at most 1.1 uV and the SFDR by at most 0.26 dB.

Each step run's wall time, from its run folder, was 152 s at 10 MS/s and 322 s at 1.25 MS/s at
ss_cold before (two runs on the otherwise idle machine), and 70 s and 182 s with the kept
settings (five runs at a time); at tt 67 s and 164 s. The sfdr bench at tt took 998 s before and
451 s with the kept settings (eight and five runs at a time).

A maximum step of 500 ps was tried once more with the kept settings (and a co-simulation delay of
600 ps, above it): the step bench took 13 to 15% less CPU and moved settle by up to 4.1 uV, but the
SFDR at ss_cold moved to 85.543 dB, 0.37 dB from before, so the maximum step stays at 250 ps. KLU
was tried again on the step bench at ss_cold with the kept settings: the run had used over 5 minutes
of CPU when it was stopped, against 93 s without it.
