# Dual-rate differential track-and-hold (IHP SG13G2)

This is a differential track-and-hold for the capacitive DAC of a 10-bit SAR ADC in a low-power
microcontroller. It samples at 10 MS/s, 1.25 MS/s or 156.25 kS/s, selected by a two-bit code, and
settles a 0.5 V differential step to 0.5 mV within its 50 ns hold. The OTA is powered only for a
fixed ten-cycle pulse around each hold, with the same bias and the same pulse at every rate, so a
slower rate only lengthens the off time between holds. At 1.25 MS/s the amplifier spends an eighth
of the energy that it spends at 10 MS/s, and at 156.25 kS/s a sixty-fourth. Only the bias generator
stays on. Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and rppd.

```
         50 ohm       th_bootswitch        th_caps (1 pF per side)
vinp ---/\/\/---+---[gate-boosted NMOS]---plate_p ||---- sum_p ---+---(-) th_ota (+)--+--- voutp --- SAR 1 pF
vinn ---/\/\/---+---[gate-boosted NMOS]---plate_n ||---- sum_n ---+---(+)          (-)-+--- voutn --- SAR 1 pF
                                             |                   |                     |
                          th_switches: plate to vout on hold, sum to vcmi on track_early,
                                       vout to vcm on clear            th_cmfb (switched capacitor) -> cmfb
th_bias (always on, start-up) -> vbn vbp vbcm vpre      th_drivers <- th_sequencer (clk 160 MHz, rst_n, rate[1:0])
                                                        track track_early hold ota_on clear, sample to the SAR
```

In track the input plates follow the input through the bootstrapped switches while the summing
plates sit at vcmi. The summing-node switches open one cycle before the input switches (bottom-plate
sampling). In hold the input plates flip to the OTA outputs, so the output equals the sampled input
with a gain of one that no capacitor ratio sets. The outputs are reset to vcm while clear is high
(during track), so each hold starts from zero differential.

No node that the amplifier, the CMFB or the bias sees floats in any state of the sequencer. In
reset, clear and track_early stay high, so the outputs sit at vcm, the cmfb node at vbcm and the
summing nodes at vcmi, while the OTA is off with its first stage preset. Only the input plates are
left to the hold capacitors, and the first track drives them from the source. The first frame after
reset (+0.45 V) is held within 0.05 to 0.39 mV of the same level five frames later (function bench,
the run named under Results).

## Results

The table is the result of a `.ci/run` on a clean clone of commit 487e39b on 2026-12-20, which ran
`signoff run` on th_caps.toml (SIGNOFF PASS), th_cmfb.toml (SIGNOFF PASS), th_ota.toml (SIGNOFF OPEN)
and trackhold.toml (SIGNOFF PASS) and exited 0. It took 49.9 minutes of wall time on 8 cores and
221 CPU-minutes, with nothing else running, against the 30 minutes that CI aims at. The spec check
of trackhold took 35 minutes, since the power bench (8.77 us, about 14 minutes on one thread) comes
late in signoff's order, and the planted faults another 13, since the model's fault runs the whole
model bench with its 3.5 us tone record. The earlier CI run of commit d1b760d gave every figure of
the table as well, but failed model_agreement on signoff's unit check (design notes, Model of the hold). In the Netlist
column, "core extracted" means that
th_ota, th_cmfb and th_caps are simulated as their extracted layouts (capacitance only, parallel
fingers merged as described under Benches) and th_bias, th_switches, th_drivers and th_bootswitch as
schematics with estimated junctions and wiring, with the routes between blocks estimated in th_core.
signoff prints such a run as "met on the schematic", since not every block is drawn. doc/datasheet.rst
gives every row at each corner.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| settle: 0.5 V step, error when the SAR samples, both rates | at most 0.5 mV | 0.292 mV | ss_cold, 10 MS/s | core extracted | met |
| sfdr: 0.9 Vpp at bin 13 of 32, 10 MS/s | at least 60 dB | 78.2 dB | ss_cold | core extracted | met (stretch 66 dB met) |
| settle_mismatch: 30 samples, ss at 1.08 V, -40 and 85 C | at most 1 mV | 0.541 mV | -40 C, sample 22 | core extracted | met |
| offset_sigma: input-referred, from those samples | at most 3 mV | 1.12 mV | 85 C | core extracted | met |
| phase_margin: hold configuration | at least 55 deg | 61.3 deg | ff_hot | core extracted | met |
| cm_phase_margin | at least 45 deg | 140.4 deg | ss_cold | core extracted | met |
| power_fast: 10 MS/s | at most 0.8 mW | 0.457 mW | tt | core extracted | met |
| power_ratio: 1.25 MS/s over 10 MS/s | at most 0.35 | 0.303 | tt | core extracted | met |
| function_typical: from power-up, six DC levels from the first frame on | at most 3 mV | 1.11 mV | tt | core extracted | met |
| function: the same at every corner | at most 3 mV | 1.44 mV | ff_hot | core extracted | met |
| bias_startup | at most 1 us | 0.560 us | ss_cold | schematic | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | RTL | met |
| model_agreement: model against transistors, 32 held values | at most 1 mV | 0.020 mV | tt | model and core extracted | met |
| model_sfdr, model_sndr (stretch): the model's record with its noise | at least 66 dB, 58 dB | 70.6 dB, 64.3 dB | tt | model | met |
| flow_violations and the four slacks | 0, at least 0 ns | 0 violations; setup 1.217 and 1.681 ns, hold 0.227 and 0.067 ns (slow, fast) | hold at the fast Liberty corner | routed layout | met |
| output_common_mode (project): step bench, both rates | at most 30 mV | 14.5 mV | ss_cold, 1.25 MS/s | core extracted | met |
| output_common_mode_tone (project): sfdr bench | at most 30 mV | 10.4 mV | ss_cold | core extracted | met |
| tail_gate_kick (project): vbp at the start of each hold, both rates | at most 2 mV | 0.899 mV | ss_cold, 10 MS/s | core extracted | met |
| overrange_recovery (project) | at most 0.5 mV | 0.285 mV | ss_cold | core extracted | met |
| replica_startup (project) | at most 1.15 us | 1.098 us | ss_cold | schematic | met |
| reference_power (project) | at most 5 uW | 0.381 uW | tt | core extracted | met |
| ota_energy_per_sample (project): OTA energy per sample at 1.25 MS/s and 156.25 kS/s against 10 MS/s | at most 5% | 0.51% | tt, 1.25 MS/s | core extracted | met |
| th_ota: phase_margin, th_ota's own configuration | at least 55 deg | 61.3 deg | ff_hot | th_ota, th_cmfb, th_caps extracted, th_bias and th_switches schematic | met as the item phase_margin/schematic; the row is pending (tool) |
| th_cmfb: cm_gain | at least 0.68 | 0.708 | ff_hot | extracted | met |
| th_cmfb: dm_gain | within 1 mV | 0.0053 mV | ff_hot | extracted | met |
| th_caps: cap_p, cap_n | 880 to 1120 fF | 911 to 1110 fF | ff_hot, ss_cold | extracted | met |
| th_caps: cap_diff | at most 2 fF | 0 fF | | extracted | met |

DRC (the kit's KLayout deck) finds no error in th_ota, th_cmfb or th_caps, and each matches its
schematic in LVS. The planted faults are caught: the sequencer with a nine-cycle OTA pulse
(sequencer_bench), the tail gate line's copy of the tail one digit short in th_bias (phase_margin,
35.7 deg at ss_cold), and th_caps with its plate vias drawn on the p side only (LVS). The model's
fault, the boost capacitor's bottom plate on vssa in th_bootswitch, is caught by model_agreement
(27.4 mV).

Other figures of the same run: DC gain 56.9 dB at ff_hot (target 60 dB), the loop's unity-gain
frequency 51 MHz at ss_cold (target 60 MHz), and the first frame after reset (+0.45 V) held within
1.11 to 1.44 mV of its input, the function bench's largest error at every corner and within 0.05 to
0.39 mV of the same level five frames later. Over the 60 mismatch samples the output common mode
comes up to 31.9 mV from vcm at 85 C; the common-mode rows are judged at the corners only. Every
whole-circuit run found its operating point through gmin stepping, none through ngspice's transient
fallback. Four mismatch samples and the loop bench at ss_cold and ff_hot warn of a singular matrix at
nodes inside th_ota's rppd resistors before gmin stepping succeeds.

### Power by rate

These figures come from one run of the power bench at tt on commit 35df6ca, with th_ota, th_cmfb
and th_caps extracted (merged fingers) and the other blocks as schematics, the netlist of the table
above (`signoff sim signoff/trackhold.toml power --corner tt --samples 0`). The run simulates
8.77 us and took 13.4 minutes of wall time on one thread. Its fast_mw, ratio and reference_uw equal
those of the table to three digits.

| Rate | Frame | Average power | OTA energy per sample |
|---|---|---|---|
| 10 MS/s | 16 cycles | 0.457 mW | 35.18 pJ |
| 1.25 MS/s | 128 cycles | 0.138 mW | 35.36 pJ |
| 156.25 kS/s | 1024 cycles | 0.0981 mW | 35.12 pJ |

The average power counts vdda, vcm and vcmi over one whole frame. The energy per sample is the vdda
energy above the always-on level from a quarter cycle before ota_on rises to a quarter cycle after
it falls, so it ends before track rises. The always-on level is the mean vdda power over the second
half of the 1024-cycle frame's track, away from every phase edge: 92.4 uW, the bias generator and
leakage. The pulse costs the same at every rate, within 0.51% of the fast rate's, so the rates
differ only in their off time. At 156.25 kS/s the always-on level is 94% of the power.

The step bench also runs at 156.25 kS/s (`--at slowest=1`), though no row asks for it. At tt it
reads settle_mv 0.024 mV, cm_error_mv 8.80 mV and vbp_kick_mv 0.47 mV, as at 1.25 MS/s, so the
hold after a 6.3 us off time settles like the others. Each run simulates 19.5 us and took 23 minutes.

The merged netlists that trackhold.toml simulates are checked by the unit tests of
layout/merge_fingers.py and by the loop bench, which gives the same phase margin on them, within
0.001 deg, as th_ota.toml gives on Magic's netlist at every corner and crossing. signoff does not compare them
with the schematic in trackhold's run, which has no layout checks.

## Curves

doc/plots.py generates the four pictures below from the runs of `make plots` at tt, with th_ota,
th_cmfb and th_caps extracted, on the circuit of commit d1b760d. The bottom line of each picture
names the bench, the corner and the netlist that it comes from.

| Picture | What it shows | At tt |
|---|---|---|
| doc/spectrum.png | bins 1 to 16 of the sfdr bench's 32 held values, relative to the tone in bin 13 | SFDR 93.6 dB, set by bin 7, where the third harmonic folds |
| doc/settling.png | distance of the held value from its final value in the step bench's stretched hold, at both rates | 0.028 mV (10 MS/s) and 0.024 mV (1.25 MS/s) when the SAR samples, 46.9 ns into the hold |
| doc/power.png | average analog power of the power bench against sample rate | 0.457 mW at 10 MS/s, 0.138 mW at 1.25 MS/s, 0.098 mW at 156.25 kS/s |
| doc/core.png | th_ota, th_cmfb and th_caps side by side at one scale | 57.3 x 184.6 um, 41.0 x 35.2 um and 91.6 x 62.2 um |

The power picture draws the line P = 93 uW + 36.4 pJ x f through the two fastest rates. A fixed OTA
pulse a sample means a fixed energy a sample, so every rate should lie on that line. The third rate
lies 0.4 uW below it (98.1 uW against 98.5 uW).

![spectrum](doc/spectrum.png) ![settling](doc/settling.png)
![power](doc/power.png) ![core](doc/core.png)

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 1.0 Vpp at 0.6 V common mode, from 50 ohm |
| voutp, voutn | out | held output into the SAR's sampling switch and 1 pF per side |
| vcm | in | output common mode, 0.6 V |
| vcmi | in | summing-node level, 0.25 V |
| clk | in | 160 MHz |
| rst_n | in | asynchronous assert, synchronous release; every switch open and the OTA off while low |
| rate[1:0] | in | 00 for 10 MS/s, 01 for 1.25 MS/s, 10 for 156.25 kS/s (11 runs like 10), taken at the start of a frame |
| sample | out | high while the SAR may sample; it falls 46.9 ns into the hold |
| vdda, vssa | supply | 1.08 to 1.32 V analog; the sequencer runs on vddd, equal to vdda |

## Timing

A frame is N = 16 cycles of the 160 MHz clock at 10 MS/s, 128 at 1.25 MS/s and 1024 at
156.25 kS/s. Cycle k = 0 is the first hold cycle. Every phase comes straight from a flip-flop, the
track phases and clear from falling-edge flops.

| Phase | Rises | Falls | In reset |
|---|---|---|---|
| hold | k = 0 | k = 8 | low |
| track | k = 8.5 | k = N - 0.5 | low |
| track_early | k = 8.5 | k = N - 1.5 (the sampling instant) | high |
| clear | k = 8.5 | k = N - 0.5 | high |
| ota_on | k = N - 2 | k = 8 | low |
| sample | k = 0 | k = 7.5 | low |

The first frame after release starts at k = 8, where clear and track_early are already high, so the
release makes no edge on the output side. The rate code passes a two-flop synchroniser and is taken
at k = 0, so a change never shortens a track, a hold or the OTA pulse. The rate registers are reset
with rst_n, and the first frame after release takes the rate seen on the first clock edge after
release, so a reset released before the clock starts still runs its first frame at the selected
rate.

Both bits of rate should change together, away from a rising clock edge. The bits are synchronised
one by one, so a change from 01 to 10 that straddles an edge can be taken as 00 or 11 for one frame.
That frame is a whole frame of the other length, with every phase intact.

## Drawn core

th_ota with its gating switches, th_cmfb and th_caps are drawn by one Magic script each
(layout/CELL.tcl) from the kit's device generators, and `make layout` writes their GDS into
build/layout/. Each has a configuration of kind analog in signoff/ with zero DRC errors, an LVS
match, a capacitance-only extraction and one row on that block alone. The whole-circuit benches and
the loop bench simulate the three extracted netlists at every corner, with each device's parallel
fingers merged into one instance (`make merged`, below). th_bias, th_switches,
th_drivers and th_bootswitch are still schematics, with estimated junction areas and wiring, and
the routes between blocks are estimates in th_core (doc/wire_loads.rst compares the estimates with
the extraction).

| Block | Area | Row on the block alone | How it is drawn |
|---|---|---|---|
| th_ota | 10575 um2 | phase margin of the hold-configuration loop, th_ota drawn | input pair ABBA ABBA with shorted dummies in its own n-well; first-stage load segments as a checkerboard with dummies; the second stage, its switches, the Miller capacitors and the resistors mirrored about the axis |
| th_cmfb | 1443 um2 | common-mode sense gain, and cmfb's response to a differential step | sense capacitors side by side, cmfb on the axis, refresh switches mirrored |
| th_caps | 5698 um2 | capacitance of each side and their difference | 4 + 4 units in common centroid (P N N P over N P P N) inside a ring of 16 dummy units with both plates on vssa, for which th_caps gained a vssa port; the n side drawn as the p side's image through the centre, so the two sides' routes are point-symmetric rather than mirrored |
| core, drawn part | 17716 um2 | | the sum of the three blocks; the top level is not drawn |

The areas are CELL.area_um2 of the run named under Results. The pictures are doc/th_ota.png,
doc/th_cmfb.png and doc/th_caps.png (`make png`), and doc/core.png shows the three at one scale
(under Curves).

![th_ota](doc/th_ota.png) ![th_cmfb](doc/th_cmfb.png) ![th_caps](doc/th_caps.png)

### Device voltages

At ff_hot the boosted gate of th_bootswitch stands 2.0 V above the substrate on three gates
(the sampling switch, the bottom-plate switch and the gate keeper) and on the drain junction of the
gate-discharge cascode (first build, schematic run at ff_hot). That is above the 1.6 V at which the
kit's device model flags gate-to-bulk and drain-to-bulk voltages, a flag on terminal voltages rather
than on the oxide field. With the channel formed, the oxide sees the gate-to-channel voltage, and no
device sees more than vdda + 69 mV (1.39 V) between its gate, drain and source. The SG13G2 Process
Specification, section 2.1 (NMOS), rates VGS at 1.65 V at 125 C and the source or drain junction's
breakdown at 12 V, so the oxide and the junction both stay within the kit's ratings.

## Model of the hold

model/th_hold.sv is a real-number SystemVerilog model of the track-and-hold for simulating the ADC
around it. It takes the sequencer's phases and the differential input, and gives the value that the
SAR holds when sample falls: the input at the fall of track_early plus an aperture delay, through a
cubic static transfer, settled from the SAR's previous value at a slew rate and then with one time
constant, plus noise from a seeded generator. The command bench model (benches/model.py) sets every
parameter from block runs at the corner being simulated, with the core extracted: the transfer of
seven DC levels and two ramps (benches/transfer.sp), the step bench, and two .noise runs (the loop
in hold and the hold capacitors in track, benches/track_noise.sp). It then runs the model and the
transistors over the sfdr bench's 32-sample record and prints agree_mv, the largest difference of
the held values, with the model's noise set to zero because the transistors' transient has none,
and the model's sfdr_db and sndr_db with its noise. The noise is an estimate from .noise.
doc/model.rst gives the equations, the parameters at tt and the long records that run on the model
(`make records`: a ramp of 1024 DC levels and a 1024-point spectrum).

## Logic flow

th_sequencer is taken through the stock OpenROAD-flow-scripts (ORFS) flow of the ihp-sg13g2 platform
with sg13g2_stdcell, from rtl/th_sequencer.sv to a routed and filled layout, by flow/flow.sh. The
script runs ORFS in a work folder outside the sources (build/flow, or $SIGNOFF_DIR under signoff)
with flow/config.mk and flow/constraint.sdc, on two cores. It then runs the platform's KLayout DRC
deck on the final GDS and times the routed design in OpenROAD's STA once for each Liberty corner,
with only that corner loaded and the flow's extracted SPEF. benches/flow_figures.py reads the
reports and prints the figures. `make flow` runs all of it, and signoff runs it as the command
bench flow.

The library has no falling-edge flip-flop, so Yosys maps the four falling-edge registers (track,
track_early, clear and sample_cut) onto rising-edge sg13g2_dfrbpq_1 cells behind an inverter of
clk, and the clock tree step places a copy of that inverter beside each of them. The timing
reports show these registers on the inverted clock (clk'), half a period from the others.

The flow repairs timing at both corners (CORNERS = slow fast) to a 50 ps margin, with the clock
tree's clusters held to the Liberty fanout limit of 8, routing tracks on the cells' grid and a
limit of 20 detailed-routing iterations. The constraints are:

| Constraint | Value | Reason |
|---|---|---|
| clock clk | 6.25 ns (160 MHz) | |
| clock uncertainty | 0.10 ns setup, 0.05 ns hold | cycle jitter of the clock source, and margin in hold |
| derate | 1.05 late, 0.95 early, cells and wires | on-chip variation |
| inputs (rst_n and every other input but clk) | driven by sg13g2_buf_4, input delay 1.5 ns max and 0 min | registers of the microcontroller's logic |
| rst_n and the rate pins | at most 6.25 ns to the first flop (clock latency ignored), no hold check | each passes a two-flop synchroniser, and the bits of a multi-bit rate select are taken in the same or the next cycle |
| outputs | 10 fF load | first inverter of a th_drivers chain (about 7 fF) and its route |
| outputs | output delay 1.0 ns max against both edges of clk, 0 min | a phase settles 1 ns before the opposite edge, which keeps 1 ns of every half-cycle gap for the drivers' skew |

The rate pins are named in the SDC only as the inputs other than clk and rst_n, so the same file
serves the one pin slow and a rate select of two pins or a two-bit port. A unit test reads it on a
netlist with a two-bit rate port and checks that both bits are constrained.

The figures below come from the flow bench in the `.ci/run` of commit 487e39b (the run named under
Results), on the sequencer with its two-bit rate code. The first run of the flow, on the one-pin
sequencer of commit cfc86c9, gave 1613 um2 in 91 cells and a hold slack of 0.063 ns at the fast
corner, and took 114 s for `make flow`.

| Figure | Slow corner (1.08 V, 125 C) | Fast corner (1.32 V, -40 C) |
|---|---|---|
| setup slack | 1.217 ns | 1.681 ns |
| hold slack | 0.227 ns | 0.067 ns |

| Figure | Value |
|---|---|
| violations | 0: detailed routing, antenna and KLayout DRC together |
| standard-cell area | 2225 um2 in 124 cells, fillers not counted |
| core | 71.52 x 68.04 um |
| die | 107.10 x 107.10 um, with the power ring around the core |

violations adds the router's count after its last iteration, the net violations of the antenna
check after routing and the errors of the KLayout deck sg13g2_minimal.lydrc, the one that ORFS's
`make drc` runs. The deck runs without its density rules. ORFS's own `make drc` on the same layout
finds 15 errors, each a density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2,
globally or in 800 um tiles), which a block of about 100 um without fill cannot meet and which belong to
the chip once it is filled. Every endpoint is constrained (check_setup reports nothing) and every
driven net carries the SPEF at both corners. The bench exits non-zero, without figures, when a step
of the flow fails or a report is missing or cannot be read.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: th_bootswitch, th_switches, th_caps, th_ota, th_cmfb, th_bias, th_drivers, and th_core above them with the estimated routes between blocks (th_wires) |
| layout/ | one Magic script a drawn block (th_ota, th_cmfb, th_caps), the EXTBlock step for th_ota's rppd resistors, merge_fingers.py, which merges the extraction's parallel fingers, and png.py, which draws doc/CELL.png |
| rtl/ | th_sequencer.sv |
| model/ | th_hold.sv, the real-number model of the hold, and th_record_tb.sv, which runs it behind the sequencer with the harness's clock and reset timing |
| flow/ | flow.sh, which runs ORFS, the DRC and the timing, its config.mk and constraint.sdc, the tracks and global-routing settings, and report.tcl, the timing at one corner |
| benches/ | ngspice decks, the whole circuit's harness, the SAR input model, the d_cosim hook of the sequencer, measure.py (figures from the waveforms), the crossings and their script, the flow bench and flow_figures.py (figures from the flow's reports) |
| signoff/ | trackhold.toml (the whole circuit), th_ota.toml, th_cmfb.toml and th_caps.toml (the drawn blocks), the locked limits trackhold.limits.toml, the corners and the pending list |
| tests/ | unit tests of measure.py, model.py, merge_fingers.py, flow_figures.py, the flow's SDC and doc/plots.py, the sequencer testbenches, planted faults, test inputs in tests/cases/ |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, wire_loads.rst, crossed_corners.rst, model.rst, the pictures of the drawn blocks, and plots.py with the curves that it draws |

## Benches

Every bench is a plain ngspice deck in benches/. The whole-circuit decks share benches/harness.inc:
supplies, vcm and vcmi through 50 ohm with 10 pF, the 160 MHz clock with 100 ps edges, the sequencer's
RTL in d_cosim (Icarus) behind bridges with 100 ps edges, 50 ohm on each input pin, th_core, and the
SAR's input. The SAR is modelled as its sampling gate (a long-channel transmission gate of kit devices
driven by sample) and 1 pF per side. Its capacitors keep their charge while sample is low, as a real
DAC does, and are cleared to vcm only while the ADC is in reset. A held value is read on the SAR's
capacitors where the fall of sample begins, so the charge that the SAR's own gate injects is not
counted against the track-and-hold. benches/measure.py turns each deck's waveforms into figures. The
harness needs no initial conditions and no shunt resistors. The input plates, which have no DC path
in reset, find their level through ngspice's gmin stepping.

| Bench | What it runs | Figures | Simulated |
|---|---|---|---|
| step | a zero sample, a held -0.5 V, then +0.5 V whose hold is stretched by stopping the clock before sample falls; settle_mv is the change on the SAR capacitors from that instant to 200 ns later | settle_mv, offset_mv, start_mv, negative_mv, cm_error_mv (output common mode against vcm when the SAR samples), vbp_kick_mv (vbp against its quiet level at the start of each hold) | 0.52 us (10 MS/s), 2.71 us (1.25 MS/s) |
| sfdr | 0.9 Vpp at 13/32 x 10 MHz, two frames in, then 32 held values | sfdr_db, sum_min_v, cm_error_mv | 3.51 us |
| function | supply, references and input ramp from zero, reset released 1 us later, six DC levels from the first frame after reset on (+0.45 V first) | error_mv, first_mv | 1.71 us |
| overrange | from reset: 0, a 1.6 V differential sample, +0.45 V, 0, -0.5 V, +0.45 V; memory_mv compares the two +0.45 V frames | memory_mv, over_mv, cm_error_mv | 0.71 us |
| power | fast frames for 1 us, one 1024-cycle frame, one slow frame, then five fast frames, tone at the input; the fast figures come from the last four | fast_mw, slow_mw, slowest_mw, ratio, ota_fast_ua, ota_slow_ua, reference_uw, energy_fast_pj, energy_slow_pj, energy_slowest_pj, energy_spread_pct | 8.77 us |
| loop | Middlebrook double injection at the OTA inputs and at the cmfb node, in the hold configuration with the real switches and capacitors, then .noise on the SAR capacitors | pm_deg, cm_pm_deg, ugf_mhz, dc_gain_db, hold_noise_uv | AC, noise |
| model | command: transfer, step, loop and track_noise for the model's parameters, then the sfdr record on the model and on the transistors | agree_mv, sfdr_db, sndr_db, bench_sfdr_db and the parameters | 1.2 + 0.52 + 3.51 us and the model |
| transfer | run by model: two zero frames, seven DC levels from -0.45 to +0.45 V, then ramps of +10 and -10 mV/ns through zero at the fall of track_early | (read by model) | 1.23 us |
| track_noise | run by model: the hold capacitors and th_switches in track, .noise across one capacitor | track_noise_uv | noise |
| startup | th_bias alone from a 100 ns supply ramp, with its loads | time_us, vpre_us, vgcm_us, vbcm_us, replica_us | 10 us |
| cmfb | th_cmfb alone with both second-stage load gates on cmfb: refresh, then a 50 mV common-mode and a 100 mV differential step | cm_gain, dm_gain_mv | 100 ns |
| caps | th_caps alone, AC at 1 MHz | cap_p_ff, cap_n_ff, cap_diff_ff and each node's capacitance to vssa | AC |
| sequencer | in Icarus, the RTL's self-checking testbench around the model of the hold (every phase against a reference frame model, and every held value against the input that the frame samples, for DC levels and a tone, at all three rates and across rate changes at every cycle offset), and the reset test | failures, reset_unknowns | RTL |

The power figures count the power that vcm and vcmi deliver as well as vdda.

ngspice solves the operating point before the sequencer's first event, when the bridges' outputs
are not yet the reset state, so the harness holds each phase at its level in reset until 2 ns. The
run then starts from the state in which the circuit waits out a reset.

Magic's extraction gives every gate finger its own transistor (299 in th_ota, against 27 instances
in its schematic), which made the whole circuit four to five times as slow as its schematic. The
whole-circuit configuration therefore simulates the extraction with each device's parallel fingers
merged into one instance with m set to their count (layout/merge_fingers.py): same model, gate, bulk,
width and length between the same two nets, with the mean of their junction areas and perimeters.
That leaves every current and charge as it was, and the loop bench gives the same phase margin with
either netlist (61.332 deg at ff_hot). The configurations of the drawn blocks simulate Magic's
netlist as signoff extracts it. In a mismatch run the merged device draws one threshold and one
mobility deviation with the sigma of its whole area, where the unmerged netlist draws one a finger
with the sigma of the finger's area, which averages to the same. It also draws one width and one
length deviation (sigma 4 and 2 nm in the kit) for all its fingers together, which makes that
small term larger than finger by finger. The step bench at ss_cold and 10 MS/s takes 79 s of one thread,
against 167 s unmerged.

## Tools

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog 13
(the one that matches ngspice's ivlng), Magic 8.3 with the kit's rc file and device generators,
Netgen, KLayout and its Python module (in $PYTHON_EXE), Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts with the ihp-sg13g2 platform under FLOW_HOME, Python 3, GNU make and `signoff`,
the sign-off command of this machine. signoff runs DRC, LVS and the extraction of the drawn blocks, judges every
figure against the limits of the specification and ends with one verdict line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make layout` | writes the GDS of th_ota, th_cmfb and th_caps into build/layout/ |
| `make merged` | extracts the three blocks with `signoff extract` and writes their netlists with merged fingers into build/merged/ |
| `make png` | draws doc/th_ota.png, doc/th_cmfb.png and doc/th_caps.png from those GDS files |
| `make sim` | runs the whole circuit (step, sfdr, function, power) at tt in one `signoff sim`, JOBS runs at a time (4 unless set), and prints their figures |
| `make plots` | draws the curves of doc/ from a fresh run of step, sfdr and power at tt, outside CI (below) |
| `make bench BENCH=loop CORNER=ss_cold` | one bench at one corner |
| `make model` | runs the model's command bench at CORNER (default tt) into build/model and prints its parameters and figures |
| `make records` | the model bench at tt, then the model over a 1024-level ramp and a 1024-point tone (doc/model.rst) |
| `make flow` | runs the sequencer through the OpenROAD flow in build/flow and prints its figures |
| `make crossed` | each block's shortest bench at the crossings of benches/crossings.toml, outside CI (doc/crossed_corners.rst) |
| `make test` | CI: builds the sequencer and the layouts, runs the unit tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make sim` makes five runs, since the step bench runs at both rates. signoff prints nothing while
they run, then one line of figures a run, one line a row with its worst value, and a last line
saying that this is no sign-off and which blocks are still schematics. At tt it prints, for example:

```
step tt slow=0: settle_mv=0.027727, offset_mv=-0.1143, start_mv=39.766, negative_mv=-498.93, cm_error_mv=8.8045, vbp_kick_mv=0.47134
sfdr tt: sfdr_db=93.568, sum_min_v=0.032734, cm_error_mv=2.7563
row settle, met on the schematic: 0.0277272 mV (at most 0.5) at tt slow=0; 2 values from 0.024092 to 0.027727
Not a sign-off. Schematic of th_drivers, th_bootswitch, th_switches, th_bias; runs in build/signoff/trackhold.sim.step+sfdr+function+power/spec
```

Each run takes one core. At tt the runs took 1.4 min (step at 10 MS/s), 3.7 min (step at
1.25 MS/s), 10.0 min (sfdr), 4.4 min (power) and 3.0 min (function). `make sim JOBS=2` took
11.5 min of wall time and 22 CPU-minutes on the 8-core machine, which other jobs shared at a load
of 4 to 6. One after another the runs add up to 22.5 min. Those times are of the power bench of
commit b783778 (2.97 us). Since the third rate the power bench simulates 8.77 us and took 13.4 min
alone (Power by rate), so no number of jobs brings the target below that.

`make plots` creates a virtual environment in build/venv with matplotlib from PyPI, runs step, sfdr
and power at tt into build/plots and then doc/plots.py, which rewrites the four curves under
Curves. doc/plots.py reads the waveforms with benches/measure.py and stops with an error if its
SFDR or settling error differs from what the bench printed. The core picture needs KLayout's
module, which it takes from $PYTHON_EXE when the environment lacks it. `make plots JOBS=2` took
12.9 min of wall time on the same shared machine, of which doc/plots.py took 6 s.
