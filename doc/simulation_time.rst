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
