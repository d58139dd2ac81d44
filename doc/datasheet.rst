Dual-rate differential track-and-hold, IHP SG13G2
==================================================

The IP is a differential track-and-hold that drives the capacitive DAC of a 10-bit SAR ADC in a
low-power microcontroller. It samples a 1.0 Vpp differential input at 10 MS/s, 1.25 MS/s or
156.25 kS/s, chosen by a two-bit code, and hands the SAR a held value that has settled to 0.5 mV
within a 50 ns hold. The amplifier is a two-stage Miller OTA that is powered only for a ten-cycle
pulse around each hold, with the same bias and the same pulse at every rate, so the OTA energy per
sample is fixed and a slower rate only lengthens the off time. Only the bias generator stays on.

The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv devices, cap_cmim
capacitors and rppd resistors. The sequencer is synthesisable SystemVerilog. The OTA with its
power gating, the CMFB and the hold capacitors are drawn in Magic and extracted.

.. code-block:: text

            50 ohm       th_bootswitch        th_caps (1 pF per side)
   vinp ---/\/\/---+---[gate-boosted NMOS]---plate_p ||---- sum_p ---+---(-) th_ota (+)--+--- voutp --- SAR 1 pF
   vinn ---/\/\/---+---[gate-boosted NMOS]---plate_n ||---- sum_n ---+---(+)          (-)-+--- voutn --- SAR 1 pF
                                                |                   |                     |
                             th_switches: plate to vout on hold, sum to vcmi on track_early,
                                          vout to vcm on clear            th_cmfb (switched capacitor) -> cmfb
   th_bias (always on, start-up) -> vbn vbp vbcm vpre      th_drivers <- th_sequencer (clk 160 MHz, rst_n, rate[1:0])
                                                           track track_early hold ota_on clear, sample to the SAR

In track the input plates follow the input through the bootstrapped switches while the summing
plates sit at vcmi. The summing-node switches open one cycle before the input switches, which is
the sampling instant (bottom-plate sampling). In hold the input plates flip onto the OTA outputs,
so the output equals the sampled input with a gain of one that no capacitor ratio sets. The outputs
are reset to vcm during track, so every hold starts from zero differential, and the SAR samples
when sample falls, 46.9 ns into the hold, while the loop still holds the output.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input, 1.0 Vpp at a 0.6 V common mode
   * - voutp, voutn
     - out
     - held output, into the SAR's bottom-plate input, 1 pF per side behind its switches
   * - vcm
     - in
     - output common mode, 0.6 V
   * - vcmi
     - in
     - summing-node level, 0.25 V
   * - clk
     - in
     - 160 MHz
   * - rst_n
     - in
     - asynchronous assert, synchronous release; the input and flip switches open and the OTA off
       while low. Hold low for at least 1 us after vdda and vddd are up, while th_bias starts; the
       first hold after an earlier release is wrong.
   * - rate[1:0]
     - in
     - 00 for 10 MS/s, 01 for 1.25 MS/s, 10 for 156.25 kS/s (11 runs like 10), taken at the start
       of a frame
   * - sample
     - out
     - high while the SAR may sample; it falls 46.9 ns into the hold
   * - vdda, vssa
     - supply
     - analog supply; the sequencer runs on vddd, equal to vdda

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - vdda (and vddd)
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Input
     - 1.0 Vpp differential at 0.6 V common mode, from 50 ohm a side
   * - Load
     - the SAR's bottom-plate input: 1 pF a side behind its input and top-plate transmission gates
       (24/0.5 um NMOS, 48/0.5 um PMOS each), 20 fF of comparator input on each top plate
   * - References
     - vcm 0.6 V and vcmi 0.25 V, each through 50 ohm with 10 pF of decoupling
   * - Clock
     - 160 MHz, 50% duty, a digital edge at the sequencer's clock pin; in the benches the phases
       leave the sequencer 0.3 ns after each rising edge and reach th_drivers with 100 ps edges

The corners of every run are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors, capacitors
and bipolars at their worst-case speed) and ff_hot (ff, 1.32 V, 85 C, best-case). The mismatch rows
run 30 fixed-seed samples at ss and 1.08 V, at -40 and 85 C.

Timing
------

A frame is N = 16 cycles of the clock at 10 MS/s, 128 at 1.25 MS/s and 1024 at 156.25 kS/s. Cycle
k = 0 is the first hold cycle. Every phase comes straight from a flip-flop; the track phases and
clear change on the falling edge, half a cycle (3.125 ns) away from hold.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises
     - Falls
     - In reset
   * - hold
     - k = 0
     - k = 8
     - low
   * - track
     - k = 8.5
     - k = N - 0.5
     - low
   * - track_early
     - k = 8.5
     - k = N - 1.5, the sampling instant
     - high
   * - clear
     - k = 8.5
     - k = N - 0.5
     - high
   * - ota_on
     - k = N - 2
     - k = 8
     - low
   * - sample
     - k = 0
     - k = 7.5
     - low

The rate code passes a two-flop synchroniser and is taken at k = 0, so a change never shortens a
track, a hold or the OTA pulse. Both bits should change together and away from a rising clock edge.
The first frame after reset starts at k = 8 with a whole track.

Interface to the SAR
--------------------

The T/H holds its output from k = 0 until hold falls at k = 8 and raises sample for the SAR from
k = 0 to k = 7.5. The SAR must sample with bottom-plate sampling on its DAC:

- its top plates are released from its common mode at the fall of sample, which is the instant
  whose charge the SAR keeps;
- its input switches open after the top plates and before hold falls, 3.125 ns after sample (the
  benches' SAR opens them 0.43 to 0.62 ns after the top plates over the corners, through a delay
  line of its own inverters);
- its DAC may enter each hold at its previous code, within its full scale;
- each top-plate gate opens NMOS first: its NMOS gate falls with sample and its PMOS gate follows
  through an inverter, as in the benches' SAR. With the PMOS opening first, the SAR's own kick
  depends on the level at ss_cold, and what it keeps is distorted far more than the figures below.

With that order, the kick of the top-plate switches when they open is signal-independent, and the
T/H's closed loop absorbs it while the input switches are still closed, so what is left of it is an
offset. Every held-value figure of this datasheet is read from the charge that such a SAR keeps once
both of its switches are open (doc/benches.rst), and where a bench also prints the T/H's own output
at the fall of sample, that figure is named so (settle_core_mv, sfdr_core_db).

Electrical characteristics
--------------------------

Every figure below comes from the ``.ci/run`` on a clean clone of commit c774a19 on 2026-12-21, which
ran signoff on every configuration and ended SIGNOFF PASS for each. In that run th_ota, th_cmfb,
th_caps, th_switches and th_bootswitch are simulated as their extracted layouts (capacitance only,
with each device's parallel fingers merged) and th_bias and th_drivers as schematics with estimated
junctions and wiring, which the table calls "core extracted". Every held value is the charge that
the SAR of the benches keeps (Interface to the SAR).

.. list-table:: Rows of the specification (transistors unless noted)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - settle: 0.5 V step, error of what the SAR keeps, 10 MS/s / 1.25 MS/s
     - at most 0.5 mV
     - 0.039 / 0.048 mV
     - 0.264 / 0.284 mV
     - 0.063 / 0.104 mV
     - core extracted
   * - sfdr: 0.9 Vpp at bin 13 of 32, 10 MS/s
     - at least 60 dB (stretch 66)
     - 87.5 dB
     - 87.2 dB
     - 82.6 dB
     - core extracted
   * - settle_mismatch: each of 30 samples at ss, 1.08 V, -40 / 85 C
     - at most 1 mV
     - 
     - 0.189 to 0.466 / 0.109 to 0.153 mV
     - 
     - core extracted
   * - offset_sigma: input-referred, untrimmed, -40 / 85 C
     - at most 3 mV
     - 
     - 0.894 / 0.974 mV
     - 
     - core extracted
   * - phase_margin: OTA, hold configuration
     - at least 55 deg
     - 64.4 deg
     - 71.6 deg
     - 60.0 deg
     - core extracted
   * - cm_phase_margin
     - at least 45 deg
     - 139.5 deg
     - 139.1 deg
     - 141.5 deg
     - core extracted
   * - function: six DC levels from power-up, reset released 1 us after the supply, largest error
     - at most 3 mV
     - 1.50 mV
     - 1.26 mV
     - 1.55 mV
     - core extracted
   * - bias_startup
     - at most 1 us
     - 0.461 us
     - 0.560 us
     - 0.376 us
     - schematic
   * - power_fast: 10 MS/s
     - at most 0.8 mW
     - 0.463 mW
     - 
     - 
     - core extracted
   * - power_ratio: 1.25 MS/s over 10 MS/s
     - at most 0.35
     - 0.299
     - 
     - 
     - core extracted
   * - model_agreement: model against transistors, 32 held values
     - at most 1 mV
     - 0.099 mV
     - 
     - 
     - model and core extracted
   * - model_sfdr, model_sndr (stretch), noise estimated
     - at least 66 dB, 58 dB
     - 70.7 dB, 64.4 dB
     - 
     - 
     - model
   * - sequencer_bench, sequencer_reset
     - 0, 0
     - 0, 0
     - 
     - 
     - RTL
   * - flow_violations
     - 0
     - 0
     - 
     - 
     - routed layout
   * - setup and hold slack, slow Liberty corner (1.08 V, 125 C), 5% derate
     - at least 0 ns
     - 1.217 ns, 0.227 ns
     - 
     - 
     - routed layout
   * - setup and hold slack, fast Liberty corner (1.32 V, -40 C), 5% derate
     - at least 0 ns
     - 1.681 ns, 0.067 ns
     - 
     - 
     - routed layout

.. list-table:: The project's own rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - output_common_mode: step bench, 10 MS/s / 1.25 MS/s
     - at most 30 mV
     - 12.18 / 12.23 mV
     - 12.24 / 12.25 mV
     - 13.77 / 14.42 mV
     - core extracted
   * - output_common_mode_tone: sfdr bench
     - at most 30 mV
     - 7.64 mV
     - 11.30 mV
     - 7.21 mV
     - core extracted
   * - tail_gate_kick: 10 MS/s / 1.25 MS/s
     - at most 2 mV
     - 0.42 / 0.42 mV
     - 0.96 / 0.35 mV
     - 0.60 / 0.60 mV
     - core extracted
   * - overrange_recovery: after a rail-to-rail sample
     - at most 0.5 mV
     - 0.0024 mV
     - 0.104 mV
     - 0.0019 mV
     - core extracted
   * - supply_ripple: 10 mVpp at 50 MHz on vdda
     - at most 0.5 mV
     - 0.246 mV
     - 0.295 mV
     - 0.131 mV
     - core extracted
   * - device_stress: th_bootswitch, gate, drain and source, -40 / 27 / 85 C
     - at most 1.65 V
     - 1.305 / 1.307 / 1.305 V
     - 1.162 / 1.167 / 1.172 V
     - 1.437 / 1.430 / 1.426 V
     - th_bootswitch, th_caps and th_switches extracted
   * - transfer_bend: the model's static transfer
     - at most 0.5 mV
     - 0.036 mV
     - 
     - 
     - core extracted
   * - replica_startup: vpre, vgcm and vbcm within 5 mV
     - at most 1.15 us
     - 0.733 us
     - 1.098 us
     - 0.632 us
     - schematic
   * - reference_power: vcm and vcmi at 1.25 MS/s
     - at most 5 uW
     - 0.454 uW
     - 
     - 
     - core extracted
   * - ota_energy_per_sample: 1.25 MS/s / 156.25 kS/s against 10 MS/s
     - at most 5%
     - 0.28% / 0.26%
     - 
     - 
     - core extracted

The drawn blocks' own configurations in the same run: th_ota's phase margin on a bench whose cells
are all drawn (th_ota, th_cmfb, th_caps) is 59.9 deg at ff_hot, th_cmfb's common-mode sense gain is
0.708 at worst (at least 0.68) and its response to a 100 mV differential step 0.0053 mV, and
th_caps holds 911 to 1110 fF a side with no difference between the sides (880 to 1120 fF, at most
2 fF apart). Each drawn block passes DRC and LVS.

Other figures of the same run: DC gain of the OTA 56.9 dB at ff_hot and 63.1 dB at ss_cold, the
loop's unity-gain frequency 49.6 MHz at ss_cold and 71.6 MHz at ff_hot, an input-referred offset of
-0.021 mV at tt, and an SFDR on the T/H's own output at the fall of sample of 95.0, 80.5 and 92.3 dB
at tt, ss_cold and ff_hot. The boosted gate of th_bootswitch stands 2.02 V above its bulk at ff_hot
(Device voltages).

Power by rate
-------------

From the power and power_slowest benches at tt in the same run, with the tone at the input. The
power counts vdda, vcm and vcmi over one whole frame. The energy per sample is the vdda energy above
the always-on level over one OTA pulse. The 10 MS/s figures are those of the power bench; the
power_slowest bench gives 0.464 mW and 35.67 pJ there.

.. list-table::
   :header-rows: 1

   * - Rate
     - rate[1:0]
     - Frame
     - Average power
     - OTA energy per sample
   * - 10 MS/s
     - 00
     - 16 cycles
     - 0.463 mW
     - 35.63 pJ
   * - 1.25 MS/s
     - 01
     - 128 cycles
     - 0.139 mW
     - 35.74 pJ
   * - 156.25 kS/s
     - 10
     - 1024 cycles
     - 0.098 mW
     - 35.57 pJ

The OTA's currents just before the hold are 489 uA at 10 MS/s and 473 uA at 1.25 MS/s. The
always-on level, the bias generator and leakage, is 92.4 uW, so at 156.25 kS/s it is 94% of the
power.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
estimate from .noise at tt (the model bench of the same run): 233 uV rms differential from the loop
in hold on the SAR's DAC, and 64 uV a side kept by each hold capacitor in track, 250 uV rms in all.
That puts the SNR of a 0.9 Vpp tone near 62 dB. The loop's noise is 187 uV at ss_cold and 275 uV at
ff_hot (loop bench).

Model
-----

model/th_hold.sv is a real-number SystemVerilog model of the hold for simulating the ADC around
it. Its parameters come from block runs at the corner being simulated (the model bench), and at tt
they are a gain of 0.99686, an offset of -0.0063 mV, a cubic term of -7.3e-4 /V^2, an aperture of
0.009 ns after the fall of track_early, a slew rate of 87 V/us, a time constant of 7.31 ns and a
noise of 250 uV rms. It agrees with the transistors within 0.099 mV over the 32 held values of the
sfdr record. The model's equations, parameters and long records are in doc/model.rst.

Area and layout
---------------

th_ota with its gating switches, th_cmfb, th_caps, th_switches and th_bootswitch are drawn by one
Magic script each
(layout/CELL.tcl) from the kit's device generators, and ``make layout`` writes their GDS into
build/layout/. Each has a configuration of kind analog in signoff/ with zero DRC errors in the
kit's KLayout deck, an LVS match, a capacitance-only extraction and one row on that block alone.
The whole-circuit benches simulate the five extracted netlists at every corner, with each device's
parallel fingers merged (doc/benches.rst). th_bias and th_drivers are still schematics with
estimated junction areas and wiring, and the routes between blocks are
estimates in th_core (doc/wire_loads.rst compares them with the extraction).

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Row on the block alone
     - How it is drawn
   * - th_ota with its power gating
     - 10258 um2
     - phase margin of the hold-configuration loop, with th_ota, th_cmfb and th_caps the only
       cells of the bench
     - input pair ABBA ABBA with shorted dummies in its own n-well; first-stage load segments as
       a checkerboard with dummies; the second stage, its switches, the Miller capacitors and the
       resistors mirrored about the axis
   * - th_caps
     - 5698 um2
     - capacitance of each side and their difference
     - 4 + 4 units in common centroid (P N N P over N P P N) inside a ring of 16 dummy units with
       both plates on vssa; the n side drawn as the p side's image through the centre
   * - th_cmfb
     - 1443 um2
     - common-mode sense gain, and cmfb's response to a differential step
     - sense capacitors side by side, cmfb on the axis, refresh switches mirrored
   * - th_switches
     - 943 um2 (41.3 x 22.8 um)
     - on-resistance of the flip switches over the output range and of the output reset at vcm
     - the n side the mirror image of the p side; each summing-node switch beside its half-size
       dummy nearest the axis; flip and reset switches of the two sides as mirror pairs, each
       device in its own guard ring
   * - th_bootswitch
     - 1129 um2 (24.2 x 46.6 um)
     - on-resistance spread of the sampling switch in track over inputs of 0.35 to 0.85 V, every
       corner (30.4% at ss_cold)
     - NMOS row below, PMOS row above with xcharge and xconnect in their own n-well on the top
       plate, the boosted node in the routing channels between them, the 23 x 23 um MIM on top;
       drawn so that the two instances in the core are mirror images
   * - th_sequencer
     - 2225 um2 of standard cells (124 cells), core 71.5 x 68.0 um
     - the flow's violations and slacks
     - OpenROAD flow, sg13g2_stdcell (doc/flow.rst)

The analog areas are the bounding boxes that signoff reports. The top level is not drawn, so the
area of the whole IP is not known. The five drawn blocks take 20599 um2, with th_bootswitch twice.
The pictures are doc/th_ota.png, doc/th_cmfb.png, doc/th_caps.png, doc/th_switches.png and
doc/th_bootswitch.png (``make png``).

.. image:: th_ota.png

.. image:: th_cmfb.png

.. image:: th_caps.png

.. image:: th_switches.png

.. image:: th_bootswitch.png

Device voltages
---------------

The stress bench runs th_bootswitch on both sides with th_drivers and its real load through four
frames at full-scale inputs (0.35 and 0.85 V, swapped halfway) and prints the largest voltage
between any two terminals of each device. The row device_stress holds the largest voltage between
a gate, a drain and a source to 1.65 V, the VGS rating of the SG13G2 Process Specification,
section 2.1 (NMOS, at 125 C), at every corner and at -40, 27 and 85 C. In the run named under
Electrical characteristics, on the extracted th_bootswitch, it reads at most 1.437 V (ff_hot at
-40 C, on the charge device xcharge and the gate switch xconnect, whose wells sit on the boost
capacitor's top plate; the gate-discharge device xdischarge reads 1.377 V), 1.172 V at ss_cold and
1.307 V at tt.

The boosted gate of the sampling switch stands up to 2.02 V above its bulk at ff_hot (1.82 V at
ss_cold, 1.92 V at tt), the bench's stress_bulk_v, which the row prints and does not judge. That is
above the 1.6 V at which the kit's device model flags gate-to-bulk and drain-to-bulk voltages, a
flag on terminal voltages rather than on the oxide field. The gate is boosted only while the
channel is formed, so the oxide sees the gate-to-channel voltage, which the row's gate-to-source
and gate-to-drain pairs hold within 1.437 V, and the junctions see 2.0 V reverse against a
breakdown of 12 V in the same section of the process specification.

Curves
------

The curves come from doc/plots.py on the runs of ``make sim`` at tt on commit 6e5d394, core
extracted, the same runs that ``make plots`` makes.

.. image:: spectrum.png

The 32 held values of the sfdr bench, each the charge that the SAR keeps.

.. image:: settling.png

The distance of the SAR's DAC voltage from its final value through the step bench's judged hold,
at both rates, up to the fall of sample 46.9 ns into the hold. The legend gives settle_mv, read
from the charge that the SAR keeps.

.. image:: power.png

Average power against rate. The line is the always-on power plus a fixed energy per sample.

.. image:: core.png

th_ota, th_cmfb, th_caps, th_switches and th_bootswitch at one scale.

Not yet built
-------------

th_drivers and th_bias are not drawn, so those blocks are simulated as schematics with estimated
junctions and wiring, and the routes between blocks are estimates in th_core. The step, output common-mode and
tail-kick rows are judged at 10 and 1.25 MS/s. The step bench at 156.25 kS/s was run once at tt,
outside CI, on the circuit of commit 3d24d31 and before the SAR's bottom-plate input (settle_mv
0.024 mV); it was not run again. The KLayout DRC of the sequencer's layout runs without the density
rules, which belong to the filled chip.
