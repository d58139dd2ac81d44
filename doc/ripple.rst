Supply ripple
=============

The analog supply of a microcontroller carries ripple from its logic, and the track-and-hold must
keep it out of what the SAR converts. The ripple bench (benches/ripple.sp) puts a 10 mV
peak-to-peak sine on vdda, with vddd clean, and compares every held value with the same hold
without ripple. The project's row supply_ripple holds the largest change at 0.5 mV at every
corner. All figures on this page come from the drawn blocks (th_ota, th_cmfb and th_caps)
extracted with each device's parallel fingers merged, and the other blocks as schematics.

The bench
---------

The bench runs the step bench's levels at 10 MS/s, each applied when the track before its hold
starts. One transient holds twenty frames: ten without ripple, then the same ten again with the
harness's sine on vdda, which starts once the tenth hold has been read. In each half the first
two holds (+0.5 V, then -0.5 V) only set the history, and the last eight are judged:

    0, -0.5, +0.5, -0.5, +0.5, 0, +0.5, -0.5 V (differential)

so every judged hold follows the same two levels in both halves. The deck writes the two halves to
ripple_off.dat and ripple_on.dat, and ``python3 benches/measure.py ripple`` prints two figures:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ripple_mv
     - largest change of a held value (the charge that the SAR keeps), the row's figure
   * - ripple_core_mv
     - the same at the track-and-hold's own output, where the fall of sample begins

The deck also prints the peak-to-peak of vdda over each half (vdda_ripple_off_mv and
vdda_ripple_on_mv), which must read 0 and 10 mV. A run whose ripple never started shows there.

We would rather run the deck twice with ``alterparam`` and ``reset``, but the sequencer's Icarus
cannot run a second time inside one ngspice process. After the reset it prints "This VVP
simulation has already run and can not be reused" and every phase stays dead. The two halves of
one run are therefore compared instead. With the amplitude set to zero (``--at ripple=0``) they
differ by at most 3.5 uV at ss_cold, which is the floor of the method.

Sweep
-----

``make ripple-sweep`` runs the bench at ss_cold over 1 to 50 MHz, outside CI:

.. code-block:: sh

   signoff sim signoff/trackhold.toml ripple --corner ss_cold --samples 0 \
       --at fripple=1meg,2meg,5meg,10meg,15meg,20meg,24meg,30meg,40meg,50meg \
       -j $(JOBS) --out build/ripple_sweep

With JOBS=2 the sweep took 42 minutes (78 CPU-minutes). All ten runs finished, and none failed.
The sweep and the amplitude runs below ran on the working tree just before commit e2873ab, which
differs from it only in the benches' time-step limit (500 ps), the harness's reset release
(101.5 ns) and the hysteresis of the readout's switches. The bench now runs at 250 ps like the
other whole-circuit benches, which moves its figures by less than 2 uV. The corner table below is
the bench at 250 ps, whose ripple_mv equal those of the CI run of commit e2873ab. The CI run of
commit 7583979, with the digital clock and a relative tolerance of 5e-4, reads 0.248, 0.298 and
0.132 mV at tt, ss_cold and ff_hot.

.. list-table:: Sweep at ss_cold, 10 mVpp on vdda
   :header-rows: 1
   :widths: 20 20 20 40

   * - Frequency
     - ripple_mv
     - ripple_core_mv
     - Ripple phases seen by the judged holds
   * - 1 MHz
     - 0.013
     - 0.011
     - eight
   * - 2 MHz
     - 0.017
     - 0.010
     - eight
   * - 5 MHz
     - 0.024
     - 0.009
     - two
   * - 10 MHz
     - 0.027
     - 0.035
     - one
   * - 15 MHz
     - 0.050
     - 0.016
     - two
   * - 20 MHz
     - 0.090
     - 0.044
     - one
   * - 24 MHz
     - 0.122
     - 0.079
     - five
   * - 30 MHz
     - 0.066
     - 0.026
     - one
   * - 40 MHz
     - 0.164
     - 0.146
     - one
   * - 50 MHz
     - 0.300
     - 0.134
     - one

A frame lasts exactly 100 ns, so at 10, 20, 30, 40 and 50 MHz every judged hold sees the ripple at
the same phase, and at 5 and 15 MHz at one of two. There the sweep gives the error at one phase,
not its amplitude, which is why 30 MHz reads lower than 24 MHz. To get the amplitude we ran the
first half of the bench again with the ripple on from the start, once as it is and once delayed by
a quarter of its period. The two changes of a held value are the error at two phases 90 degrees
apart, and their root sum of squares is its amplitude. The error is linear in the ripple: the
amplitude and phase found this way predict the bench's own 50 MHz figures at ss_cold within 3%.

.. list-table:: Amplitude of the held-value error at ss_cold, largest over the judged holds
   :header-rows: 1
   :widths: 30 35 35

   * - Frequency
     - Bench (one phase)
     - Amplitude
   * - 30 MHz
     - 0.066 mV
     - 0.184 mV
   * - 40 MHz
     - 0.164 mV
     - 0.229 mV
   * - 50 MHz
     - 0.300 mV
     - 0.333 mV

The error grows with frequency up to the end of the range, so the bench runs at 50 MHz (fripple in
the deck). At 50 MHz its phase is within 11% of the worst one. Frequencies above 50 MHz were not
run.

Corners
-------

.. list-table:: Ripple bench at 50 MHz, 250 ps step limit
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - ripple_mv
     - ripple_core_mv
     - Amplitude
     - CPU time
   * - tt
     - 0.246
     - 0.065
     - 0.306 mV
     - 9.1 min
   * - ss_cold
     - 0.297
     - 0.131
     - 0.333 mV
     - 9.7 min
   * - ff_hot
     - 0.130
     - 0.036
     - 0.215 mV
     - 8.6 min

The row is met at every corner, at the bench's phase and at the worst phase alike.

Where the ripple comes in
-------------------------

The error grows with the signal, like a gain that follows the supply. At ss_cold and 50 MHz the
differential output carries about 235 uV of ripple at +0.5 V and -0.5 V, but a few microvolts at
0 V. To find the paths we gave one block at a time a clean supply in a copy of the deck, with
vdda rippled everywhere else, and saved the OTA's internal nodes and the bias lines. Because the
response is linear, a block's share is the run with every block on vdda less the run with that
block on the clean supply. The shares below are phasors of the differential output at +0.5 V,
with vdda's own phase as zero. They add up to the output within 8 uV.

.. list-table:: Shares of the output ripple, ss_cold, 50 MHz, +0.5 V
   :header-rows: 1
   :widths: 40 30 30

   * - Supply of
     - Amplitude
     - Phase
   * - th_ota
     - 368 uV
     - -60 deg
   * - th_bias
     - 241 uV
     - 124 deg
   * - th_ota and th_bias, the sum of the two
     - 128 uV
     - -67 deg
   * - th_drivers, hold's high level
     - 132 uV
     - -63 deg
   * - th_drivers, ota_on's high level
     - 43 uV
     - 39 deg
   * - th_drivers, the other phases' high levels
     - 4 uV
     - 123 deg
   * - th_switches
     - 16 uV
     - 124 deg
   * - th_cmfb, th_bootswitch
     - under 1 uV
     -
   * - every block (the output)
     - 235 uV
     - -54 deg

th_ota's and th_bias's shares mostly cancel, as intended. The tail's gate line vbp follows vdda
through its diode and its capacitor to vdda, so the tail sees little of the ripple. What is left of
the two together is about as large as the second path, the hold phase. Its high level is vdda, and
hold drives the NMOS halves of the flip switches and nothing else of size. At full scale only the
side whose output is low has an NMOS that conducts, so the gate ripple most likely reaches that
side alone, which makes this share follow the signal. The two paths add almost in phase.

No circuit was changed for this row, since it is met at every corner with margin. If the ripple
budget ever tightens, those two paths are where to start.
