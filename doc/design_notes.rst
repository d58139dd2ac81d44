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
     - The sequencer gained the phase clear, high in reset and equal to track in operation, which
       closes the output reset and the CMFB refresh and reset, and track_early is high in reset.
       The first frame after reset held 0.92 mV off at tt and 0.73 mV at ss_cold (function
       bench, schematic, first frame at +0.45 V).
   * - With the .ic lines gone, the operating point of the function bench failed at ss_cold
       ("source stepping failed") and ngspice fell back on a transient one.
     - At time zero the supplies were at zero while vcm, vcmi, the SAR reference and the input
       already stood at their levels, and the input plates, which are left to the hold capacitors
       in reset, have no DC path.
     - The references, the SAR reference and the function bench's input ramp with the supplies,
       and the 1 TOhm shunt stays for the plates. The over-range bench at ss_cold also needs the
       shunt: without it its operating point failed too.
   * - make crossed stopped with "the deck of bench loop never uses {slow}", and later stopped after
       its first run that missed a row.
     - --at slow=0 was given to the loop and startup benches too, and signoff sim exits non-zero on
       a missed row, which set -e turned into a stop.
     - The step bench runs on its own with --at slow=0, and every run goes ahead with the worst
       exit status kept. The final script was run in its parts, not end to end.
   * - With the drawn core, 7 of the 76 whole-circuit runs at ss_cold reached their operating
       point only through ngspice's transient fallback, shunt and all: mismatch samples of the
       step bench and, from run to run, the over-range, sfdr or step bench at the corner.
     - ngspice solves the operating point before the sequencer's first event, and there the
       bridges' outputs are not the reset state: with the benches' supplies up from time zero,
       the outputs stood at 1.05 V at sf_hot and 0.28 V at fs_hot at time zero and came to vcm
       only within the first nanosecond, so clear was low. The outputs and the cmfb node floated,
       and vpre and vbcm started 50 to 140 mV from their levels and took over 100 ns to return.
     - The harness holds each phase at its level in reset until 2 ns, when the sequencer has
       long taken its reset, so the operating point is the reset state. In the CI run of commit
       9572199 every whole-circuit run, the 60 mismatch samples included, found its operating
       point through gmin stepping, and none through the transient fallback. The 1 TOhm shunt was
       then no longer needed: without it the step, sfdr, function and overrange benches at
       ss_cold and the 60 mismatch samples found their operating points through gmin stepping,
       with figures within 7 uV of those with the shunt, so it was removed. Four of the mismatch
       samples, and the loop bench at ss_cold and ff_hot, warn of a singular matrix at nodes
       inside th_ota's rppd resistors before gmin stepping succeeds.
   * - CI took 55 minutes on 8 cores (348 CPU-minutes), against its aim of 30.
     - Magic writes every gate finger as its own transistor: the extracted th_ota holds 299
       transistors against the schematic's 27 instances, and the whole circuit cost about
       5 CPU-minutes per simulated microsecond.
     - The whole-circuit configuration simulates the extraction with each device's parallel
       fingers merged into one instance with m set to their count (layout/merge_fingers.py),
       which leaves currents and charges unchanged: 29 transistors in th_ota. The loop bench gave
       the same phase margin to five digits with either netlist (61.332 deg at ff_hot), and the
       step bench at ss_cold and 10 MS/s ran in 79 s instead of 167 s. CI on a clean clone of
       commit 9572199 then took 22.8 minutes and 151 CPU-minutes.
   * - The Miller capacitor fault (Miller capacitors one digit short in cells/th_ota.spice) no
       longer applies once th_ota is simulated as its extraction.
     - A patch to the schematic does not reach the extracted netlist.
     - The circuit fault is now a slip in th_bias, which stays a schematic: the tail gate line's
       copy of the tail written 8 um wide instead of 80 um. The phase_margin row catches it
       (40.7 deg at tt, 35.8 deg at ss_cold).
   * - The sequencer testbench took 113 s once it changed the rate between every pair of the three
       rates at every cycle of the first rate's frame, against about a minute.
     - The changes out of a 1024-cycle frame alone need 2048 such frames, 2.6 million cycles in
       all. Icarus spends about 13 us on each cycle of the sequencer itself, and the bench sampled
       every output a quarter cycle after every edge and woke its stimulus on every cycle.
     - In the long track of a slow or slowest frame (k = 12 to N - 8) the sampler sleeps and any
       output change fails instead, and the stimulus waits whole periods in one step: 55 s, with
       the planted nine-cycle OTA pulse still caught (16015 failures).
   * - With th_switches and th_bootswitch extracted, one of the 60 mismatch runs of the step bench
       (ss_cold, -40 C, sample 13) gave no value: measure.py found that time did not increase in
       its step.dat.
     - At the 2 ns edge where the harness hands the phases from their reset levels to the bridges,
       ngspice took steps closer than wrdata's ten printed digits, so three rows carried the same
       time.
     - measure.py keeps the last of rows that print the same time and still fails on a time that
       falls; the run reads settle 0.232 mV and offset 0.577 mV.

Idle state, bias lines and output common mode
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The tail gate line vbp stood 10.5 to 14.9 mV from its quiet level at the start of each
       hold at ss_cold and ff_hot (step bench, schematic).
     - The tail's source node moves at each ota_on edge and pushes its channel charge into vbp,
       which the 4 uA core diode recovers with a time constant of 30 to 50 ns. The MIM
       compensation on on_b cancels the charge at tt only.
     - vbp is driven by its own copy of the tail at ten times the core current, and the core
       keeps its diode node (vbc) to itself. The kick at the start of the hold fell to 0.7 to
       2.8 mV on the schematic, and to 1.2 to 4.4 mV with the drawn core (ss_cold at worst).
   * - vbp still stood 3.9 to 4.4 mV from its quiet level at the start of the hold at ss_cold
       with the drawn core (step bench, 1.2 to 1.4 mV at tt and ff_hot).
     - At ss_cold the MIM compensation on on_b pulled vbp down by about 100 mV at each ota_on
       edge, and at ff_hot it left 12 mV the other way. Its charge scales with vdda, while the
       tail's own charge scales with its overdrive.
     - Three attempts that did not meet 2 mV everywhere, each a run of the step bench's deck at
       the corner named with the netlist edited and not kept: without the line's 0.5 pF
       decoupling, 3.7 mV at ss_cold; with the MIM at 60 fF, 0.7 mV at ss_cold but 2.4 mV at tt
       and 2.9 mV at ff_hot; at 85 fF, 1.8 mV at ss_cold and 2.1 mV at ff_hot. (A copy at fifteen
       times the core current gave 1.9 mV at ss_cold but would raise the slow-rate power ratio to
       about 0.34.) The fourth, kept: the MIM gave way to a PMOS of 34/2 um whose gate is vbp and
       whose source and drain are on_b, so its channel forms while the OTA is off and its charge
       follows the tail's overdrive. With the drawn core and the device at 26, 30 and 34 um, the
       step bench at 10 MS/s read at worst 3.6, 2.8 and 1.7 mV over tt, ss_cold, ff_hot and the
       hot crossings (ss_hot, sf_hot, fs_hot); 80 um overcompensated everywhere.
   * - With vbp on the copy, the output common mode fell to 0.52 V at tt and 0.50 V at ff_hot
       during the hold, and settle_mv rose to 0.96 mV at ff_hot (step bench).
     - The copy's NMOS mirror stands at a higher drain voltage than the core diode, so the tail
       ran about 10% above the current that the vpre and vgcm replicas assumed, and the first
       stage settled at another level than the replicas.
     - The vpre and vgcm replicas take their current from the same line as the tail.
   * - The output common mode drifted through the hold, to 0.52 to 0.58 V at tt and 0.54 to
       0.58 V at ss_cold (step bench), and dipped with the signal.
     - A common-mode loop with a gain near one: the output common mode moves the summing nodes
       through the hold capacitors, the pair's sources follow and change the tail current, and
       the first-stage common mode, whose load gate g1 follows only through the 330 kOhm sense
       (180 ns), carries that into the second stage. At ss_cold the 0.13 um equalizer that ties
       d1 to g1 before the hold barely conducts, so the first stage started the hold 15 to 28 mV
       above its replica level.
     - Sense capacitors of 0.5 pF (sense gain 0.55 to 0.75), 0.3 pF bypass capacitors across the
       sense resistors, so that g1 follows the first stage's common mode within the hold, and a
       0.4 um equalizer, which keeps its drive at ss_cold. With the drawn core the output common
       mode stays within 8.6 to 23.3 mV of vcm when the SAR samples (step bench).
   * - The 0.3 pF bypass capacitors cost 7 degrees of phase margin (52.8 deg at ff_hot, loop
       bench, schematic).
     - They load the first-stage outputs at the loop's crossover.
     - Miller capacitors of 0.8 pF with the 4.2 kOhm nulling resistors: 62.0 deg at ff_hot on the
       schematic, 61.0 deg with th_ota, th_cmfb and th_caps extracted, and 61.4 deg once th_core's
       estimates of the Miller plates, which the extraction also holds, were removed.
   * - The output common mode stood 36.2 and 37.8 mV from vcm when the SAR sampled at the
       crossings sf_hot and fs_hot (step bench at 10 MS/s, drawn core, make crossed), against
       30 mV.
     - Each run's first frame came out 10 to 20 mV worse than its second. The operating point
       was not the reset state (see Benches), and the on edge pulls g1 down by 50 to 110 mV,
       which the two cycles before the hold recover only in part. The first stage then starts
       the hold below its level, its common mode drifts up through the hold, and the second
       stage carries that to the output. With vpre at the replica's quiet level (the first frame
       after a long reset) the shortfall is largest.
     - Two attempts, each run as the step bench at 10 MS/s over the three corners and the
       eight crossings. First, the harness starts from the reset state: 16.1 to 19.2 mV at the
       corners, but 31.5 mV at fs_hot and 30.4 mV at ss_passives_fast. Second, kept: vpre's
       replica stack at half its width, so vpre sits 40 to 90 mV above g1's level in the hold
       and the preset meets the step of the on edge: 8.2 to 14.6 mV at the corners and 7.1 to
       23.9 mV at the crossings. vpre now takes 1.10 us to come within 5 mV at ss_cold (startup
       bench), against 0.93 us before and the 1.15 us of the row replica_startup.

Drawing
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - th_ota: every net shorted into one.
     - The generator's guard ring keeps its bottom Metal1 closed, and the source and drain Metal1
       ran through it.
     - Sources and drains drop to Metal2 inside the ring.
   * - th_ota: 286 pSD.i and pSD.j errors.
     - Without a bottom gate contact the generator shifts the device 95 nm inside a ring that
       stays symmetric.
     - Gates contacted at both ends.
   * - th_ota: LU.d and LU.d1 errors.
     - A ring side without contacts ran longer than 6 um.
     - The full ring.
   * - th_ota: M1.d, M1.b, M2.b, M3.d and M4.d errors.
     - Floating gate pads and short source and drain islands under the minimum area, a gate bar
       0.175 um from the contacts of 5 um fingers, stubs too close, a one-pin track and a small
       via4 landing.
     - Metal1 bars on the bottom pads, a 0.45 um least finger, a 0.21 um gate bar, end caps on
       both sides, 0.6 um least tracks and a larger landing.
   * - th_ota: d1p carried 9 fF more than d1n, and outn coupled 11.6 fF to cmfb against 2.8 fF
       for outp (extraction).
     - The metal3 tracks were stacked in alphabetical order, and the cmfb trunk ran beside outn.
     - A mirrored track order, the cmfb trunk on the axis and the output trunks at 17.6 um either
       side of it.
   * - th_ota: LVS found cmfb, on_b and vbp shorted once the bypass capacitors grew to 0.3 pF,
       and cz_p and cz_n missing once the Miller capacitors grew to 0.8 pF.
     - The larger bypass capacitors overlapped the compensation capacitors beside them, and the
       larger Miller capacitors covered the nulling resistors' trunks, so the top-plate tap landed
       on the bottom plate.
     - The bypass capacitors have a row of their own below the compensation capacitors, and the
       nulling trunks moved out to 26.4 um.
   * - th_cmfb: six M1.e errors.
     - Metal1 straps on the gate pads ran 1.2 to 1.3 um beside the guard ring at 0.185 um, where a
       run over 1 um needs 0.22 um.
     - The gates are joined on Metal2 only.
   * - th_cmfb: Magic stopped writing with an error on "(UNNAMED)".
     - writeall force tried to write Magic's unnamed start-up cell.
     - The script writes only the GDS and deletes any stale .mag first.
   * - th_caps: 35 fF between the two plate nodes.
     - 3 um plate strips passed under the other side's units.
     - 1 um strips on Metal4 and 2 um on TopMetal2: 23 fF.
   * - th_caps: the first rows, 900 to 1100 fF a side, failed at ss_cold (1106 fF on the
       schematic, 1110 fF extracted).
     - The kit's wcs MIM corner sits 10% above target, as the process specification allows
       (SG13G2 Process Specification, section 2.12).
     - Rows of 880 to 1120 fF, the kit's spread and 2% of the array's own. They were set before
       the cell's configuration first ran in full.
   * - th_switches: 80 M2.b errors.
     - The Metal2 bars that join the gate pads of the long-channel devices ran 0.105 um from the
       ends of the contact stripes.
     - The bars sit 0.18 to 0.47 um beyond the active area.
   * - th_bootswitch: pSD.i and pSD.j errors.
     - One gate contact of a device was turned off, and the generator's guard ring assumes both.
     - Both gate contacts, joined on Metal1.
   * - th_bootswitch: M2.b errors on the short devices.
     - The generator's Metal2 source and drain strips came too close to its Metal2 gate pads.
     - The generator's vias are off (viasrc, viadrn, viagate 0) and the script draws its own via1
       and stubs.
   * - th_bootswitch: M2.c1 errors.
     - The Metal2 stubs ended at the centre of a via1, which left the via no end cap.
     - Each stub starts 0.15 um behind its via.
   * - th_bootswitch: four M1.b errors at the sampling switch's gate bar.
     - Not traced; they went with the fix for pSD.i and pSD.j.
     - None of its own.
   * - The model's planted fault, the boost capacitor's bottom plate written on vssa in the
       schematic of th_bootswitch, would no longer reach the whole circuit.
     - The whole-circuit benches simulate the drawn th_bootswitch's extraction, and the schematic's
       line that the patch changes lost its context with the ideal capacitors.
     - A slip made in both views, xbottom_in from vssa instead of the input, with signoff
       rebuilding the layout and its extraction: transfer_bend reads 7.07 mV at tt.
   * - Two first tries at that slip failed: the bottom-plate trunk left short of the plate's tab made
       the layout script stop ("trunk of bottom joins 1 point"), and the plate's via left out gave a
       floating plate on which the transfer run found no operating point ("timestep too small").
     - A net with no DC path, and a trunk that needs two points.
     - The kept slip leaves the plate driven, so the run measures a figure instead of crashing.
   * - make crossed (outside CI) missed th_ota's own phase margin at ff_passives_slow: 53.5 deg
       against 55, while the whole circuit's loop holds 59.5 deg there.
     - th_ota's own bench chose its bias currents by the supply alone, so the crossing (fast
       transistors, high supply, slow passives) got the fast corner's 6.39 uA core current, where
       th_bias gives 4.96 uA with its slower resistor.
     - Each corner names th_bias's four line currents (signoff/corners.toml and the crossings),
       and the bench takes them from there: 59.3 deg at ff_passives_slow (doc/crossed_corners.rst).
   * - th_bootswitch's spread row was judged at ss_cold alone, on the reason that the spread is
       widest there; make crossed found 34.4% at ss_passives_fast against 30.4% at ss_cold.
     - With the fast MIM corner the boost capacitor is smallest, so at the cold threshold the
       boost falls further.
     - The row is judged at every locked corner; the crossings keep it in view (within 40%).
   * - th_ota with its inputs crossed at the axis (extraction): inn coupled 0.134 fF to d1p and
       inp nothing measurable to d1n.
     - The d1p track lay nearest the pair, under the bottom gate bars of both inputs, with d1n
       behind the tail track.
     - A tail track nearest the pair. Alone, this left d1p 5.06 fF to the tail against 2.83 fF
       for d1n, so the drains are crossed at the axis like the inputs: 3.98 and 3.98 fF.
   * - th_ota: inp coupled 0.076 fF to on_b and inn 0.020 fF; inn 0.062 fF to cmfb and inp
       0.018 fF (extraction).
     - The inputs left for the cell's sides on long metal3 routes, which crossed on_b's trunk on
       the left and cmfb's on the right.
     - The inputs are taken from metal4 pads above their tracks, 6.5 um either side of the axis.
   * - th_ota: vssa took 0.548 fF from inn and 0.493 fF from inp, and vbp 0.028 against 0.018 fF
       (extraction). Swapping which input passes under the other swapped both.
     - The crossing puts 2.8 um of inn's route on metal2, nearer the substrate than metal3.
     - inp's far level carries a metal2 stretch of the same shape: 0.590 against 0.570 fF (3.4%).
       The couplings under 0.035 fF (on_b, cmfb, g1, the other side's drain) still differ by 3 to
       13 aF, from the pair's finger order, and stay on the pending list.
   * - th_ota's tail was drawn as 14 fingers of 5.715 um (80.01 um) and its switch as 17 fingers
       of 0.47 um, where the sizes ask for 80 um in fingers of at most 6 um and 10 fingers of
       0.8 um. LVS passed, within its 1%.
     - The finger procedure divided the width, an integer in the size table, by the finger count
       in integer arithmetic, so its grid and least-width tests read 5 and 0.
     - The width is taken as a real number: 16 fingers of 5 um and 10 of 0.8 um. th_ota's
       configuration passes, with 59.9 deg of phase margin.

Logic flow
----------

Figures here come from the sequencer's flow (flow/flow.sh) on ihp-sg13g2.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - ORFS's ``make drc`` found 15 errors on a layout that the router had left clean: AFil.g/g1,
       AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d.
     - Each is a density rule, judged over the whole layout or in 800 um tiles. A block of about 100 um
       of standard cells without fill has too little Activ, GatPoly and metal, and no fill of
       Activ or GatPoly comes with the flow.
     - The same deck runs with densityRules=false, and density is left to the chip once it is
       filled. Every other rule of the deck finds nothing.
   * - The timing report counted one problem in check_setup on constraints that left nothing
       unconstrained.
     - check_setup returns 1 when the check passes, not a count of problems.
     - report.tcl captures the warnings that check_setup prints and counts their lines.
   * - report_parasitic_annotation found one driver without parasitics after the SPEF was read
       (clkload0/X).
     - clkload0 is a dummy load that the clock tree step adds to balance a branch, and its
       output drives no net.
     - Drivers without a net are left out of the count of unannotated nets.

Model of the hold
-----------------

Figures here come from the model bench (benches/model.py) at tt, core extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The ramp of 1024 levels on the model showed an error of one level step (0.98 mV) at one
       end, and its last two held values were equal.
     - Icarus takes the change of hold from unknown to low in reset as a falling edge, so the
       testbench moved to the next level one frame early.
     - Levels move only at falls of hold that follow a rise.
   * - The fitted slew rate came out at 1.1 V/ns, and the dead time of the settling at -4.8 ns.
     - The SAR's capacitors share their charge with the reset outputs as the hold begins, a jump
       of a quarter of the step in 0.5 ns, which the steepest slope measured.
     - The slew rate is the secant from 40 to 55% of the step (96 V/us), and the start of the
       trajectory is called a lag, fitted so that the error passes 1 mV when the transistors' does.
       It is negative (-6.9 ns) and is no dead time.
   * - Under a planted slip in th_bootswitch the model's record gave 449 mV of disagreement and
       an SFDR of -4.7 dB.
     - The slip moved the aperture to -0.29 ns, and a negative delay statement in Verilog does not
       wait backwards.
     - The model keeps a history of its input and takes the value from before the edge when the
       aperture is negative. With it the same runs agree within 0.36 mV.
   * - The first two slips planted for the model (the boost capacitor a tenth of its area, the
       sampling switch a tenth of its width) were not caught by model_agreement (0.36 and
       0.074 mV).
     - The model takes its gain, offset and aperture from the same circuit, so it follows any
       slip that leaves the input network linear. That is what a model should do.
     - The planted fault is a slip that makes the switch's resistance depend steeply on the input
       (the boost capacitor's bottom plate on vssa): 27.4 mV. doc/model.rst records all three.
   * - In the first CI run with the model (commit d1b760d) model_agreement failed at 0.020 mV
       against its 1 mV limit, and so the model's planted fault could not be counted as caught.
     - signoff takes a figure that small against a limit in mV for one printed without its
       unit prefix.
     - The model bench lists agree_mv as printed (as_printed), since it is in mV. The CI run of
       commit 487e39b passes with the same figures.

What the SAR keeps
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - With the SAR's input modelled as bottom-plate sampling, v(bottom) - v(top) read after both
       of its switches had opened gave -516.7 mV for the -0.5 V sample, where the T/H's output
       held -498.9 mV when sample fell (step bench, tt).
     - Once the top plates float, the charge on them is fixed, but the input switches' channel
       charge lands on the floating pair of plates and divides between the two nodes' parasitics,
       so the voltage across the capacitor moves. About a third of the input switch's kick shows
       up in v(bottom) - v(top).
     - The bench reads the kept charge with an ideal charge readout after the hold (doc/benches.rst):
       -498.77 mV.
   * - The settle figure on what the SAR keeps read 0.904 mV at ss_cold (0.736 mV on the T/H's
       output), against 0.29 mV before the change of SAR model.
     - Two causes. The first-cut top-plate switches (6/12 um) added their resistance in series
       with the DAC. Wider switches (24/48 um for both of the SAR's gates) gave 0.854 mV. The rest
       came from the bench: its final value was a stretched hold that followed a +0.5 V sample,
       while the judged hold followed -0.5 V, and the T/H's output after the two histories
       differed by about 0.5 mV at ss_cold.
     - The step bench judges its third hold against a fifth that repeats the same step from the
       same levels (0, -0.5, +0.5, -0.5, +0.5 V): 0.282 mV at ss_cold, and 0.233 mV on the T/H's
       output. The memory of the previous sample is what the overrange bench measures.
   * - The overrange bench with its over-range sample from rail to rail read a memory of 0.748 mV
       at ss_cold (0.024 mV at tt, 0.003 mV at ff_hot), against the 0.5 mV of overrange_recovery.
     - The first stage's outputs d1p and d1n leave the saturated hold 260 mV apart, and the two
       1 um equalizers that tie them to g1 in the off cycles clear that with a time constant of
       about 25 ns at ss_cold: 11 mV remained at the start of the next hold. vpre was also kicked
       by 13 mV and recovered over the frame.
     - Three attempts, each the overrange bench at ss_cold. First, the SAR's DAC given back at
       most its full scale after the readout, as its code would be: 0.741 mV, so the SAR's state
       was not the cause (kept, since it is how a SAR behaves). Second, 4 um equalizers:
       0.013 mV, but their channel charge at the rise of hold pushed the output common mode to
       20.6 mV from vcm at tt and 25.7 mV at ff_hot (8.8 mV before) and settle_mv at ff_hot to
       0.140 mV. Third, kept: 2 um equalizers, 0.101 mV, with 12.2 and 13.6 mV of common-mode
       error and 0.055 mV settling at tt and ff_hot (step bench at 10 MS/s). th_ota's layout
       changed with its schematic and still passes DRC and LVS.
   * - The function bench at ss_cold found its operating point only through ngspice's transient
       fallback once the charge readout was in (gmin and source stepping failed).
     - The function bench starts with every supply at zero, and the readout's reference stood at
       0.6 V from the start, on the plates of SAR switches whose wells were at zero. A run without
       the readout converged directly; the mechanism was not traced further.
     - The readout's reference ramps with the supplies, as the SAR's common mode does: the
       operating point converges directly.
   * - A ripple bench that ran its levels twice in one ngspice session, once without and once with
       the ripple (alterparam, reset, run), had every phase dead in its second run.
     - The sequencer's Icarus process in d_cosim cannot be started twice in one ngspice run.
     - One run holds both halves: ten frames without ripple, then the same ten with it, the
       ripple started by altering the source's delay to the end of the first half.

   * - A time-step limit of 500 ps moved the step bench's offset by 5.3 uV at ss_cold, over the
       5 uV allowed for a change of simulator settings.
     - The offset of the zero sample is sensitive to the integration of the hold's first
       nanoseconds.
     - 250 ps, which moves every figure by at most 0.9 uV (doc/simulation_time.rst).
   * - doc/plots.py stopped on the power_slowest run ("holds no power_slowest.dat").
     - power_slowest shares power.inc and writes power.dat, while the script looked for a file
       named after the bench.
     - The script takes the data name separately (a unit test covers both names).

CI time
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - ngspice's KLU solver made the whole-circuit transient slower: the step bench at tt had
       used 227 s of CPU and was still running when it was stopped, against 105 s without KLU.
     - Not traced. The charge readout's ideal switches came in at the same time, and the tool
       notes' earlier gain (81 to 55 s) was measured on the harness without them.
     - KLU is not used. doc/simulation_time.rst records the runs.
   * - CI took 42.8 to 49.9 minutes on a clean clone, against the 30 minutes it aims at.
     - The power bench simulated 8.8 us in one run (13.4 minutes of one thread) and started after
       the 72 runs of the locked rows before it, and the model's planted fault reran the whole
       model bench with its 3.5 us tone record (13 minutes).
     - The power bench runs as two benches side by side (power with the 1.25 MS/s frame,
       power_slowest with the 156.25 kS/s frame), the model's fault is aimed at the row
       transfer_bend on the model's static parameters from the short transfer run, the decks step
       at most 250 ps, the harness releases reset after 26.5 ns instead of 101.5 ns, and make test
       runs the four configurations side by side. Not enough: the clean-clone CI of commit e2873ab
       took 60.4 minutes (319 CPU-minutes, with two other runs sharing the machine for much of it),
       since this build made each whole-circuit run dearer (the charge readout, about 30%, and the
       step bench's two more frames). Two cheaper readouts were tried on the step bench at tt: smooth
       controlled conductances in place of the ideal switches, which lost the operating point and
       then read -481 mV for -0.5 V, and a current-copy integrator in place of the amplifier, which
       read within 20 uV but cost the same CPU. The aim stays open.
   * - The step bench with the clock as a digital oscillator failed at ss_cold: "time reversal
       (3.78275e-07->3.782289558e-07) in Icarus Shim VPI", and the run was void. On an earlier copy
       the same clock had printed "XSPICE time is behind vtime" five times in one run.
     - d_cosim runs Icarus only at accepted time points. With no analog edge at the clock, a step
       could pass a clock edge by up to 250 ps, and a sequencer output found further back than the
       co-simulation's 100 ps delay made d_cosim cut the step and rerun it, which moved Icarus's
       time backwards.
     - The co-simulation's delay is 300 ps, more than the largest step, so every output goes out at
       its exact time and no step is cut; the clock's edges moved 0.2 ns earlier so that the phases
       leave the sequencer when they did. The step and sfdr benches at tt and ss_cold then ran
       without a message (doc/simulation_time.rst).
   * - A relative tolerance of 1e-3 moved the SFDR of the sfdr bench at ss_cold by 0.49 dB (85.178
       to 85.671 dB) with the digital clock, and by 3.1 dB with the analog one, over the 0.3 dB that
       a cheaper setting may move it; settle and offset moved by less than 2 uV.
     - The SFDR of 85 dB rests on spurs of about 25 uV, and the tolerance of 1e-3 of a 0.5 V
       swing is 500 uV a Newton iteration.
     - reltol 5e-4, which moved the SFDR by 0.26 dB and every settle and offset by at most 1.1 uV.
   * - A stretched hold of 100 ns in place of 200 ns in the step bench, tried for CI time, moved
       settle_mv by up to 9.8 uV (tt, 1.25 MS/s: 0.042572 to 0.032764 mV) and saved 6% of the
       step bench's time points, within the noise of the CPU times.
     - At tt the SAR's kept value still creeps by about 2 uV in 25 ns between 100 and 200 ns into
       the stretch, so the shorter stretch gives a different final value.
     - The stretch stays at 200 ns.
   * - With the digital clock and reltol 5e-4, a maximum step of 500 ps (and a co-simulation delay
       of 600 ps above it) moved the SFDR of the sfdr bench at ss_cold to 85.543 dB, 0.37 dB from
       before; KLU, tried once more, had used over 5 minutes of CPU on the step bench at ss_cold when
       it was stopped, against 93 s without it.
     - The SFDR's spurs of about 25 uV move with any coarser integration; the KLU cost was not
       traced.
     - The maximum step stays at 250 ps and KLU is not used (doc/simulation_time.rst).
   * - overrange_recovery was "not measured" at tt once the clock was digital: signoff read
       memory_mv = 0.00084 as a figure that seems to lack its unit's prefix.
     - The memory of a rail-to-rail sample is below a microvolt at tt, far under the 0.5 mV limit.
     - The overrange bench lists memory_mv as printed (as_printed), which says that it is in mV.
