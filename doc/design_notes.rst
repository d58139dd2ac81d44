Design notes
============

Each design failure met so far, with its cause and its fix. Figures come from schematic runs
(ngspice 45, IHP SG13G2 models) of the decks named, at the corner named.

Sampling network
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The bootstrapped switch read 76 to 103 ohm and a 0.68 ns step at tt.
     - The switch bench started with uic, so the boost capacitor was empty at the first track.
     - Start the bench in hold from its operating point.
   * - The gate-discharge cascode saw 1.56 V drain to source at tt.
     - In track its source floated at vdda less a body-affected threshold, and at the hold edge
       the top plate kept feeding the gate while the discharge node was already at ground.
     - A PMOS holds the cascode source at vdda in track, the bottom-plate reset is stronger, the
       discharge slower and the cascode 0.5 um long: 1.35 V at ff_hot.
   * - Two boost-path PMOS devices saw 1.48 to 1.51 V at ff_hot.
     - The floating bottom plate was pulled to -0.19 V by the first charge into the gate.
     - A 1 um NMOS clamps the bottom plate at the start of track: 1.38 V.
   * - Ron at ss_cold rose to 69 ohm with a 31.6% spread.
     - The long cascode lowered the boosted gate drive.
     - 0.8 pF boost capacitor and a 24 um switch: 51 ohm and 27.4%.
   * - Flip switch 1.24 kOhm at 0.7 V and output reset 2.3 kOhm at 0.75 V at ss_cold.
     - sg13_lv_pmos loses current in fingers wider than about 10 um (24 um in one finger conducts
       like 10 um).
     - Fingers of 6 um or less everywhere: flip switch at most 791 ohm.
   * - The summing nodes stepped by -4 to -6 mV when track_early fell.
     - Channel charge of the summing-node switches.
     - Half-size dummy switches on track_early_b: under 0.2 mV.
   * - Driver skew of -63 to -76 ps on the off edge at ss_cold.
     - The always-on transmission gate in the complementary chain passed a rising edge slowly.
     - Its PMOS made 1.5 times wider: -15 ps at worst.

Amplifier
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The output common mode fell to 0.08 V in the first hold.
     - The load-gate node g1 was dragged low when the OTA turned on and could not recover in the hold.
     - g1 is preset with the first-stage outputs.
   * - Every on edge kicked vpre by -40 mV, vbcm by +50 mV and vbp by +26 mV.
     - The source nodes of the gated devices drift while off, and their channel charge returns
       through the gate lines.
     - Compensation capacitors driven from on and on_b, and more decoupling. They cancel the kick
       at tt only.
   * - DC gain of 43 dB at ff_hot.
     - The input pair ran in triode under high load gate voltages, and 0.5 um devices have an
       intrinsic gain near 25.
     - Loads at lower Vgs, longer channels and a weak cross-coupled pair: 57.5 dB.
   * - The second-stage current at ss_cold was 35% of its tt value.
     - Loads and second-stage devices of different lengths track differently over corners.
     - Loads made of stacked 0.8 um segments, the length of the second-stage devices.
   * - The first stage went to negative conductance at ss_cold.
     - The cross-coupled pair was too strong.
     - A 0.36 um wide pair.
   * - Phase margin fell from 58.5 to 53.3 deg at ff_hot once the real switches were in the loop
       (loop bench).
     - The junctions of the 60 um output-reset and 24 um flip switches load the outputs and lower
       the second pole.
     - Miller capacitors from 0.5 to 0.6 pF and nulling resistors from 4.7 to 4.2 kOhm: 61 deg at
       ff_hot, 67 at tt, 76 at ss_cold.
   * - settle_mv of 2.09 mV at ff_hot and 10 MS/s (step bench), with the output common mode at 0.80 V
       in one hold and 0.49 V in the next, and vbcm and vpre moving by 40 to 80 mV from frame to
       frame.
     - Each hold started from g1 preset to vpre, which every frame kicks, and g1 then recovered
       through the 330 kOhm sense in about 180 ns. In hold the output common mode also reached the
       pair's sources through the hold capacitors, and a 1 um tail turned that into first-stage
       current, a positive loop around a CMFB of only 10 dB.
     - While hold is low the first-stage outputs and g1 are tied together, and vpre presets them
       only while the OTA is off, so for the two cycles before the hold the loads act as diodes and
       the stage finds its own level. Tail 80/2 um, vbcm fed from a quiet copy of the vpre branch,
       sense capacitors of 0.2 pF: settle_mv 0.010 mV at ff_hot, 0.157 mV at ss_cold.
   * - With the 80/2 um tail, vbp jumped by 40 mV at each on edge.
     - The compensation capacitor from on_b was sized for the old tail gate.
     - 120 fF, in proportion to the tail gate.
   * - Bias start-up took 1.03 to 1.08 us at ss_cold once its bench carried the real vbp load.
     - The 1.3 pF of tail gate on vbp came on top of 2 pF of decoupling.
     - 1 pF of decoupling on vbp: 0.81 us.
   * - A 0.3 pF bypass from the first-stage outputs to g1 cost 6 degrees of phase margin (54 at
       ff_hot).
     - It loaded the first-stage outputs at the loop's crossover.
     - Dropped.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Held values read 1.8% high (-509 mV for -0.5 V in the step bench at tt).
     - They were read at the middle of the fall of sample, while the SAR's own sampling gate
       injected its channel charge.
     - Held values are read where the fall of sample begins.
   * - The whole-circuit benches cost 4.9 CPU-minutes per simulated microsecond.
     - A time step of 20 ps in .tran also capped the largest step at 20 ps.
     - 100 ps, which gave the same settling figure within 0.1 mV on the first-cut circuit and
       1.9 CPU-minutes per microsecond.
   * - 7 of the 60 mismatch runs of the step bench at ss_cold and -40 C stopped without an operating
       point ("timestep too small" at the initial time point) once the second-cut amplifier was in.
     - While reset is asserted the outputs, the plates, the summing nodes and the cmfb node float, so
       the operating point rests on leakage alone.
     - 1 TOhm from every node to ground (rshunt), which still left 5 of 60 without a solution, and
       initial levels for the floating nodes (.ic in the harness), which the operating point holds.
       On a sample that converged without them, the offset moved by 68 uV and the settling figure
       by 7 uV.
   * - The first held value after power-up erred by 11 to 14 mV at tt (function bench).
     - While reset is asserted every switch is open and the outputs and the cmfb node float
       (to 0.945 V and 1.085 V at tt). At the first track their return kicks vpre by -68 mV and
       vbcm by +44 mV, which take longer than a fast frame to recover.
     - Not fixed. The function bench judges the five levels held after the first frame that
       follows reset, and the item stands in the pending list. Closing the output reset and the
       CMFB refresh also while the OTA is idle would remove the cause.
