Model of the hold
=================

model/th_hold.sv is a real-number SystemVerilog model of the track-and-hold as the SAR sees it,
for simulating the ADC and the chip around it. It takes the phases from th_sequencer and the
differential input as a real, and gives the differential value that the SAR holds when sample
falls. Per frame it computes

.. code-block:: text

   vs     = vin(fall of track_early + APERTURE)
   target = GAIN vs + OFFSET + SQUARE vs^2 + CUBE vs^3
   held   = settle(previous held, target, t_sample - t_hold - LAG) + NOISE n

where settle() slews at SLEW while the distance to the target exceeds SLEW TAU and then decays
with the time constant TAU, and n is a unit Gaussian from a generator with a fixed seed. The
previous held value is what the SAR's capacitors carry into the hold, since they keep their charge
while sample is low.

Parameters
----------

Every parameter comes from a block run at the corner being simulated, made by the command bench
`model` (benches/model.py) through signoff's header and netlist, with th_ota, th_cmfb and th_caps
extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - How
   * - GAIN, OFFSET, SQUARE, CUBE
     - transfer (benches/transfer.sp), whole core at 10 MS/s
     - least-squares cubic through the held values of seven DC levels from -0.45 to +0.45 V
   * - APERTURE
     - transfer, two more frames
     - two ramps of +10 and -10 mV/ns that cross zero at the sequencer's fall of track_early;
       half their difference over the gain and the slope is the delay to the instant that is held
   * - SLEW, TAU, LAG
     - step (benches/step.sp), 10 MS/s
     - the +0.5 V hold: SLEW as the secant from 40 to 55% of the step, TAU from the log of the
       error between 10 mV and 0.05 mV, LAG so that the model's error passes 1 mV when the
       transistors' does
   * - NOISE
     - loop (benches/loop.sp) and track_noise (benches/track_noise.sp), .noise
     - the loop's output noise on the SAR capacitors in hold, and the noise that each hold
       capacitor keeps in track, added as variances

LAG is a fitted alignment, not a dead time. The SAR's capacitors share their charge with the reset
outputs as the hold begins, which moves the output a quarter of the way before the OTA slews, so
LAG comes out negative at tt (-6.9 ns).

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the transistor records carry no noise at all. The model adds NOISE to each held value,
and the model's agreement with the transistors is measured with the noise set to zero.

Results at tt
-------------

From the model bench at tt in the ``.ci/run`` on a clean clone of commit 7583979, core extracted,
with every held value read from the charge that the SAR keeps:

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - Value
   * - GAIN, OFFSET
     - 0.99704, -0.057 mV
   * - SQUARE, CUBE
     - 9.2e-7 /V, -7.2e-4 /V^2
   * - APERTURE
     - 0.006 ns
   * - SLEW, TAU, LAG
     - 85 V/us, 7.30 ns, -22.2 ns
   * - NOISE (estimate)
     - 250 uV rms differential (233 uV from the loop in hold, 64 uV a side from the track)
   * - agree_mv, the largest difference over the 32 held values of the sfdr record
     - 0.086 mV (the row allows 1 mV)
   * - sfdr_db and sndr_db of the model's record with noise
     - 70.7 dB and 64.4 dB (stretch rows 66 and 58 dB)
   * - the transistors' SFDR over the same record
     - 87.2 dB

The time constant and the lag are fitted on the SAR's DAC voltage while its switches are closed,
which now sits behind the SAR's input and top-plate switches, so they differ from those of the
third build (4.83 ns and -6.9 ns). The aperture was 0.025 ns with the earlier analog clock, whose
edges reached the sequencer 14 to 20 ps after the ideal instant; the digital clock puts the
phases exactly 0.25 ns into each period (Simulation time, in doc/), and the aperture fell by that
much.

With 32 samples the noise alone puts its largest bin about 70 dB below the tone, so the model's
SFDR on this record is set by the noise estimate, not by distortion.

Long records
------------

Records that are too long for the transistors run on the model, with the parameters of the typical
corner: ``make records`` runs the model bench at tt, then benches/model.py records, which prints the
figures below. They were run with the parameters that the model bench of the CI run of commit e2873ab
wrote (its th_hold.params: aperture 0.025 ns, slew rate 92 V/us, time constant 7.40 ns), which is
what ``make records`` does after its own model bench, and took 7.7 minutes. They have not been
rerun with the parameters above:

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Value
   * - Ramp, 1024 DC levels from -0.5 to +0.5 V, noise off
     - largest held error against the input
     - -1.63 mV (the gain error at full scale)
   * -
     - largest distance from the line through the end points
     - 0.067 mV (0.069 LSB of a 10-bit ADC at 1 V full scale)
   * - Tone, 1024 points, bin 417 (4.07 MHz), 0.9 Vpp, noise off
     - SFDR, SNDR
     - 88.6 dB, 88.6 dB
   * - The same with noise
     - SFDR, SNDR, ENOB
     - 81.4 dB, 62.3 dB, 10.06 bits

No record failed. The ramp and the tone on the model say what the model holds, which is only as
good as its agreement with the transistors on the 32-sample record and as its noise estimate.

Slips that the model follows, and one that it cannot
----------------------------------------------------

The model takes its parameters from the same circuit as the record, so a slip that only moves the
gain, the offset or the delay of the input network moves the model with it. Two such slips in
th_bootswitch were run through the model bench at tt, each on a patched copy of commit d51ba65 with
the model of commit 667f23e. For the first, the bench's own model run predates the model's input
history and misread the negative aperture, so the model was run again on that bench's block runs
and record.

.. list-table::
   :header-rows: 1

   * - Slip
     - APERTURE
     - Transistors' SFDR
     - agree_mv
   * - none
     - 0.026 ns
     - 93.6 dB
     - 0.020 mV
   * - boost capacitor 2.3 um wide instead of 23 um (a tenth of its area)
     - -0.291 ns
     - 66.1 dB
     - 0.357 mV
   * - sampling switch 2.4 um wide instead of 24 um
     - -0.385 ns
     - 92.4 dB
     - 0.074 mV

Neither is caught by model_agreement, which is right for a model: the held values still follow the
input through a delay and a static transfer that the block runs measure. The first costs 27 dB of
the transistors' SFDR at tt, which the sfdr row judges at every corner, and the second leaves the
SFDR at tt nearly as it was. Neither slip was run at another corner, and neither is a planted
fault.

The planted fault of the model is tests/faults/bottom_switch_on_vssa.patch: th_bootswitch's
bottom-plate switch xbottom_in written and drawn from vssa instead of the input, so in track the
boost capacitor's bottom plate stays at vssa and the switch's gate never rises above vdda. The
switch's resistance then depends steeply on the input, which bends the static transfer that the
model takes from its block runs. The fault is aimed at the row transfer_bend, which judges one of
the model's parameters from the short transfer run: the largest distance of the fitted cubic from
the line through its ends at -0.5 and +0.5 V, at most 0.5 mV at tt, where the model is
parameterised. The whole model bench, with its 3.5 us tone record, ran alone at the end of CI for
13 minutes when the fault was aimed at it. th_bootswitch is drawn, so the slip is made in the
schematic and in the layout alike, and signoff rebuilds the layout and its extraction before the
run. On a copy of the working tree before commit, the transfer run at tt with the fault gave
bend_mv = 7.07 mV (gain 1.0069, cube -0.147 /V^2, aperture -0.22 ns), against 0.035 mV unpatched.
An earlier fault, the boost capacitor's bottom plate written on vssa in the schematic (52.8 mV on
the schematic of th_bootswitch), no longer reaches the whole circuit, which simulates the drawn
block's extraction.
