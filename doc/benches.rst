Benches
=======

Every bench is a plain ngspice deck in benches/. The whole-circuit decks share benches/harness.inc:
the supplies, vcm and vcmi through 50 ohm with 10 pF, the 160 MHz clock, the sequencer's RTL in
d_cosim (Icarus) with its phases bridged to the analog nodes with 100 ps edges, 50 ohm on each input
pin, th_core, and the SAR's input. benches/measure.py turns each deck's waveforms into figures. The
harness needs no initial conditions and no shunt resistors. The input plates, which have no DC
path in reset, find their level through ngspice's gmin stepping. The decks step at most 250 ps
between events (``.tran 250p STOP 0 250p``), with Gear integration and a relative tolerance of
5e-4 (doc/simulation_time.rst).

The clock is an XSPICE digital oscillator wired straight into the sequencer, so that it sets no
analog breakpoint; the bridged phases and the circuit's own edges set the short steps. Its rising
edges are at n*period - 0.05 ns, and the co-simulation gives the sequencer's outputs a delay of
300 ps, so the phases leave the sequencer at n*period + 0.25 ns and cross half the supply 50 ps
later. The delay must stay above the largest time step: d_cosim runs Icarus only at accepted time
points, and an output found further back than the delay makes it cut a step, which moved Icarus's
time backwards and voided the run. A bench stops the clock high from tstop to tresume (the step
bench's stretched hold) by a second digital input, bridged from an analog level.

The SAR's input
---------------

The SAR is modelled as SARs are built, with bottom-plate sampling onto its DAC (benches/sar.inc).
Each side has 1 pF whose top plate is held at the SAR's common mode (0.6 V through 50 ohm and
10 pF) by a transmission gate while sample is high, and whose bottom plate follows the T/H's
output through an input transmission gate. The top-plate gates open at the fall of sample. The
input gates open 0.43 to 0.62 ns later (ff_hot to ss_cold), after the SAR's own delay line of kit
inverters. Each top
plate carries 20 fF, an estimate of the comparator's input and its wiring. All of the SAR's devices
are kit devices on vddd, so its power stays out of the analog figures. While the ADC is in reset its
DAC is cleared to its common mode.

The charge that the SAR converts is the charge on each top plate, fixed from the fall of sample
on. The voltage across the capacitor is not: when the input gates open, their channel charge lands
on the floating pair of plates and divides between the two nodes' parasitics, which moved
v(bottom) - v(top) by 18 mV at -0.5 V (tt). The bench therefore reads the kept charge itself with a
readout that is an instrument of the bench and not part of the SAR. From the fall of hold to the
rise of clear (k = 8 to 8.5), with both of the SAR's switches open, each top plate goes to a virtual
ground at 0.6 V and each bottom plate to 0.6 V, so the top plate's charge moves onto an exact 1 pF
feedback capacitor. Its output, kept_p - kept_n, equals v(bottom) - v(top) as it stood when the
top plates opened. measure.py reads it 8 ns after the input gates open and checks that both of
the SAR's gates are low at that instant and that sample has not risen again. While track is high the
DAC is given its charge back, limited to the SAR's full scale of 0.5 V differential as its code
would be, so every hold starts from the SAR's previous value. The T/H's own output at the fall of
sample is printed beside the held value in some benches (settle_core_mv, sfdr_core_db), named as
such.

The readout uses ideal switches, amplifiers and a capacitor, which is allowed because it stands
after the SAR's input and not between the IP's blocks.

Whole circuit
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - step
     - zero, -0.5 V, +0.5 V, -0.5 V and +0.5 V, one level a frame. The third hold is judged. The
       fifth repeats the same step from the same levels, and its hold is stretched by 200 ns by
       stopping the clock high after k = 7, so the SAR keeps its final value when the clock
       resumes. settle_mv is the difference of the two kept values.
     - settle_mv, settle_core_mv, offset_mv (the zero sample), negative_mv, start_mv,
       cm_error_mv (output common mode against vcm when the SAR samples), vbp_kick_mv (vbp
       against its quiet level at the start of each hold)
   * - sfdr
     - 0.9 Vpp at 13/32 x 10 MHz, two frames in, then 32 held values
     - sfdr_db, sfdr_core_db, sum_min_v, cm_error_mv
   * - function
     - supply, references and input ramp from zero, reset released 1 us later, six DC levels from
       the first frame after reset on (+0.45 V first)
     - error_mv, first_mv
   * - overrange
     - from reset: 0, a rail-to-rail sample (vinp at vssa and vinn at vdda), +0.45 V, 0, -0.5 V,
       +0.45 V. memory_mv compares the two +0.45 V frames.
     - memory_mv, over_mv, cm_error_mv
   * - ripple
     - the step levels over ten fast frames without ripple, then the same ten frames with 10 mVpp
       on vdda (vddd clean) at the frequency that the circuit rejects least, in one run
       (doc/ripple.rst)
     - ripple_mv, ripple_core_mv
   * - power
     - fast frames for 1 us, one 1.25 MS/s frame, then five fast frames, tone at the input
     - fast_mw, slow_mw, ratio, always_on_uw, ota_fast_ua, ota_slow_ua, reference_uw,
       energy_fast_pj, energy_slow_pj, energy_spread_pct
   * - power_slowest
     - the first hold, one 156.25 kS/s frame, then five fast frames, tone at the input. It runs
       beside power, so that neither takes the 8.8 us of the two long frames in one run.
     - fast_mw, slowest_mw, always_on_uw, energy_slowest_pj, energy_spread_pct
   * - transfer
     - two zero frames, seven DC levels from -0.45 to +0.45 V, then ramps of +10 and -10 mV/ns
       through zero at the fall of track_early. Its post script fits the model's static
       parameters.
     - gain, offset_mv, square, cube, aperture_ns, bend_mv
   * - model
     - command: transfer, step, loop and track_noise for the model's parameters, then the sfdr
       record on the model and on the transistors
     - agree_mv, sfdr_db, sndr_db, bench_sfdr_db and the parameters

The power figures count the power that vcm and vcmi deliver as well as vdda. The always-on level
is the mean vdda power over the long frame's track from 48 cycles after its hold to 16 cycles
before the next, where no phase moves and the bias lines have recovered from the pulse before.

ngspice solves the operating point before the sequencer's first event, when the bridges' outputs
are not yet the reset state, so the harness holds each phase at its level in reset until 2 ns.
The run then starts from the state in which the circuit waits out a reset.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - loop
     - Middlebrook double injection at the OTA inputs and at the cmfb node, in the hold
       configuration with th_bias, the real switches and capacitors, then .noise on the SAR's
       DAC. The analysis is benches/loop_gain.inc, shared with ota_loop.
     - pm_deg, cm_pm_deg, ugf_mhz, dc_gain_db, hold_noise_uv
   * - ota_loop
     - the same loop with th_ota, th_cmfb and th_caps as its only cells: the bias lines come from
       reference currents into diode devices of th_bias's sizes (the corner's bias_n, bias_p,
       bias_pre and bias_cm, th_bias's own currents there), and the hold configuration's
       switches are kit devices of th_switches' sizes written in the deck (th_ota.toml)
     - the same
   * - stress
     - th_bootswitch on both sides with th_drivers and its real load (th_caps, th_switches) through
       four frames at full-scale inputs, the sides swapped halfway
     - stress_v (gate, drain and source), stress_bulk_v, and each device's figure
   * - startup
     - th_bias alone from a 100 ns supply ramp, with its loads
     - time_us, vpre_us, vgcm_us, vbcm_us, replica_us
   * - track_noise
     - run by model: the hold capacitors and th_switches in track, .noise across one capacitor
     - track_noise_uv
   * - cmfb
     - th_cmfb alone with both second-stage load gates on cmfb: refresh, then a 50 mV
       common-mode and a 100 mV differential step
     - cm_gain, dm_gain_mv
   * - switches_ron
     - th_switches alone, twice: one in hold with 10 uA pushed through each flip switch while the
       output sweeps 0.35 to 0.85 V, one in clear with 10 uA through each output reset at vcm
     - flip_ron_ohm and reset_ron_ohm (the worse side), and each side's
   * - ron
     - th_bootswitch alone, 40 ns hold and track cycles; the input steps by 100 mV from 0.35 to
       0.85 V, one level a cycle, with the output held 5 mV below it, and the current over the
       last 2 ns of each track gives the on-resistance
     - ron_min_ohm, ron_max_ohm, ron_spread_pct
   * - caps
     - th_caps alone, AC at 1 MHz
     - cap_p_ff, cap_n_ff, cap_diff_ff and each node's capacitance to vssa
   * - sequencer
     - in Icarus, the RTL's self-checking testbench around the model of the hold and the reset
       test
     - failures, reset_unknowns

Merged fingers
--------------

Magic's extraction gives every gate finger its own transistor (299 MOS devices in th_ota,
against 27 in its schematic), which made the whole circuit four to five times as slow as its
schematic. The whole-circuit configuration therefore simulates the extraction with each device's
parallel fingers merged into one instance with m set to their count (layout/merge_fingers.py): same
model, gate, bulk, width and length between the same two nets, with the mean of their junction
areas and perimeters. That leaves every current and charge as it was. The configurations of the
drawn blocks simulate Magic's netlist as signoff extracts it. In a mismatch run the merged device
draws one threshold and one mobility deviation with the sigma of its whole area, where the unmerged
netlist draws one a finger with the sigma of the finger's area, which averages to the same. It also
draws one width and one length deviation (sigma 4 and 2 nm in the kit) for all its fingers
together, which makes that small term larger than finger by finger. signoff does not compare the
merged netlist with the schematic in trackhold's run, which has no layout checks.
