# Dual-rate differential track-and-hold (IHP SG13G2)

This is a differential track-and-hold for the capacitive DAC of a 10-bit SAR ADC in a low-power
microcontroller. It samples at 10 MS/s, 1.25 MS/s or 156.25 kS/s, selected by a two-bit code, and
settles a 0.5 V differential step to 0.5 mV within its 50 ns hold. The OTA is powered only for a
fixed ten-cycle pulse around each hold, with the same bias and the same pulse at every rate, so a
slower rate only lengthens the off time between holds. At 1.25 MS/s the amplifier spends an eighth
of the energy that it spends at 10 MS/s, and at 156.25 kS/s a sixty-fourth. Only the bias generator
stays on. Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and
rppd, and the sequencer is synthesisable SystemVerilog.

```
         50 ohm       th_bootswitch        th_caps (1 pF per side)
vinp ---/\/\/---+---[gate-boosted NMOS]---plate_p ||---- sum_p ---+---(-) th_ota (+)--+--- voutp --- SAR input
vinn ---/\/\/---+---[gate-boosted NMOS]---plate_n ||---- sum_n ---+---(+)          (-)-+--- voutn --- SAR input
                                             |                   |                     |
                          th_switches: plate to vout on hold, sum to vcmi on track_early,
                                       vout to vcm on clear            th_cmfb (switched capacitor) -> cmfb
th_bias (always on, start-up) -> vbn vbp vbcm vpre      th_drivers <- th_sequencer (clk 160 MHz, rst_n, rate[1:0])
                                                        track track_early hold ota_on clear, sample to the SAR
```

In track the input plates follow the input through the bootstrapped switches while the summing
plates sit at vcmi. The summing-node switches open one cycle before the input switches (bottom-plate
sampling). In hold the input plates flip to the OTA outputs, so the output equals the sampled input
with a gain of one that no capacitor ratio sets. The outputs are reset to vcm while clear is high,
so each hold starts from zero differential. doc/datasheet.rst gives the ports, the timing and every
figure at each corner.

## What the SAR must do

The T/H holds its output from the start of the hold until hold falls at k = 8, and raises sample
for the SAR from k = 0 to k = 7.5. The SAR samples with its own bottom-plate scheme:

- its top plates are released from its common mode at the fall of sample, which is the instant
  that the SAR keeps;
- its input switches open after that, before hold falls 3.125 ns later (the benches' SAR opens
  them 0.43 to 0.62 ns after the top plates);
- its DAC may start each hold from the previous code, which the T/H charges within the hold;
- each top-plate gate opens NMOS first: its NMOS gate falls with sample and its PMOS gate follows
  through an inverter, as in the benches' SAR. With the PMOS opening first, the SAR's own kick
  depends on the level at ss_cold, and what it keeps is distorted far more than the figures below.

The load that the T/H is verified with is 1 pF a side behind two transmission gates of
24/0.5 um NMOS and 48/0.5 um PMOS (the input switch and the top-plate switch), with 20 fF on each
top plate for the comparator (benches/sar.inc). Every held-value figure below is read from the
charge that this SAR keeps once both of its switches are open, not from the T/H's output
(doc/benches.rst).

## Results

The table is the result of a `.ci/run` on a clean clone of commit c774a19 on 2026-12-21, beside a
copy of the shared folder, with CI=true, on the otherwise idle 8-core machine. It ran `signoff run`
on th_bootswitch.toml, th_caps.toml, th_cmfb.toml, th_ota.toml, th_switches.toml and
trackhold.toml, and each ended SIGNOFF PASS; the run exited 0. It took 26.9 minutes of wall time
and 183 CPU-minutes (see CI time below). In the Netlist column, "core
extracted" means that th_ota, th_cmfb, th_caps, th_switches and th_bootswitch are simulated as
their extracted layouts (capacitance only, parallel fingers merged) and th_bias and th_drivers as
schematics with estimated junctions and wiring, with the routes between blocks estimated in
th_core. signoff prints such a run as "met on the schematic", since not every block is drawn.
Every held value is the charge that the SAR keeps. doc/datasheet.rst gives every row at each corner.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| settle: 0.5 V step, error of what the SAR keeps, both rates | at most 0.5 mV | 0.284 mV | ss_cold, 1.25 MS/s | core extracted | met |
| sfdr: 0.9 Vpp at bin 13 of 32, 10 MS/s | at least 60 dB | 82.6 dB | ff_hot | core extracted | met (stretch 66 dB met with the benches' SAR, whose top-plate NMOS opens first) |
| settle_mismatch: 30 samples, ss at 1.08 V, -40 and 85 C | at most 1 mV | 0.466 mV | -40 C, sample 22 | core extracted | met |
| offset_sigma: input-referred, from those samples | at most 3 mV | 0.974 mV | 85 C | core extracted | met |
| phase_margin: hold configuration | at least 55 deg | 60.0 deg | ff_hot | core extracted | met |
| cm_phase_margin | at least 45 deg | 139.1 deg | ss_cold | core extracted | met |
| power_fast: 10 MS/s | at most 0.8 mW | 0.463 mW | tt | core extracted | met |
| power_ratio: 1.25 MS/s over 10 MS/s | at most 0.35 | 0.299 | tt | core extracted | met |
| function_typical: from power-up, reset released 1 us after the supply, six DC levels from the first frame on | at most 3 mV | 1.50 mV | tt | core extracted | met |
| function: the same at every corner, from power-up, reset released 1 us after the supply | at most 3 mV | 1.55 mV | ff_hot | core extracted | met |
| bias_startup | at most 1 us | 0.560 us | ss_cold | schematic | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | RTL | met |
| model_agreement: model against transistors, 32 held values | at most 1 mV | 0.099 mV | tt | model and core extracted | met |
| model_sfdr, model_sndr (stretch): the model's record with its noise | at least 66 dB, 58 dB | 70.7 dB, 64.4 dB | tt | model | met |
| flow_violations and the four slacks | 0, at least 0 ns | 0 violations; setup 1.217 and 1.681 ns, hold 0.227 and 0.067 ns (slow, fast) | hold at the fast Liberty corner | routed layout | met |
| output_common_mode (project): step bench, both rates | at most 30 mV | 14.4 mV | ff_hot, 1.25 MS/s | core extracted | met |
| output_common_mode_tone (project): sfdr bench | at most 30 mV | 11.3 mV | ss_cold | core extracted | met |
| tail_gate_kick (project): vbp at the start of each hold, both rates | at most 2 mV | 0.964 mV | ss_cold, 10 MS/s | core extracted | met |
| overrange_recovery (project): after a rail-to-rail sample | at most 0.5 mV | 0.104 mV | ss_cold | core extracted | met |
| supply_ripple (project): 10 mVpp at 50 MHz on vdda | at most 0.5 mV | 0.295 mV | ss_cold | core extracted | met |
| device_stress (project): th_bootswitch, gate, drain and source | at most 1.65 V | 1.437 V | ff_hot, -40 C | th_bootswitch, th_caps and th_switches extracted, th_drivers schematic | met |
| transfer_bend (project): the model's static transfer against its end-point line | at most 0.5 mV | 0.036 mV | tt | core extracted | met |
| replica_startup (project) | at most 1.15 us | 1.098 us | ss_cold | schematic | met |
| reference_power (project) | at most 5 uW | 0.454 uW | tt | core extracted | met |
| ota_energy_per_sample, ota_energy_per_sample_slowest (project): at 1.25 MS/s and 156.25 kS/s against 10 MS/s | at most 5% | 0.28%, 0.26% | tt | core extracted | met |
| th_ota: phase_margin, on a bench whose cells are all drawn | at least 55 deg | 59.9 deg | ff_hot | th_ota, th_cmfb, th_caps extracted | met |
| th_cmfb: cm_gain, dm_gain | at least 0.68, within 1 mV | 0.708, 0.0053 mV | ff_hot | extracted | met |
| th_caps: cap_p and cap_n, cap_diff | 880 to 1120 fF, at most 2 fF | 911 to 1110 fF, 0 fF | ff_hot, ss_cold | extracted | met |
| th_switches: flip_ron over 0.35 to 0.85 V, reset_ron at vcm | at most 1 kOhm, 300 ohm | 797 ohm, 250 ohm | ss_cold | extracted | met |
| th_bootswitch: ron_spread of the sampling switch over 0.35 to 0.85 V | at most 40% | 30.4% | ss_cold (judged at every corner) | extracted | met |

DRC (the kit's KLayout deck) finds no error in th_ota, th_cmfb, th_caps, th_switches or
th_bootswitch, and each matches its schematic in LVS. Their areas are 10258, 1443, 5698, 943 and
1129 um2, 20599 um2 with th_bootswitch twice (doc/datasheet.rst, Area and layout). The planted
faults are caught: the sequencer with a nine-cycle OTA pulse (sequencer_bench, 16015 failures),
the tail gate line's copy of the tail one digit short in th_bias (phase_margin, 35.2 deg at
ss_cold), th_caps with its plate vias drawn on the p side only (LVS), th_switches with its loop
over each device's contacts one short, which leaves every outermost contact off its track (LVS),
and th_bootswitch's bottom-plate switch written and drawn from vssa instead of the input, which
moves the model's static parameters (transfer_bend, 7.07 mV). signoff/pending holds one open
item, an aim of the project's own: four couplings of th_ota's inputs under 0.035 fF that differ by
more than 5% (doc/wire_loads.rst).

### CI time

CI comes within the 30 minutes that it aims at: 26.9 minutes and 183 CPU-minutes in the run named
above. The spec check of trackhold took 23.4 minutes, then its three planted faults 3.0 minutes,
the longest of them the transfer run with th_bootswitch's planted slip, which signoff rebuilds and
extracts first. An earlier run of the same commit took 30.6 minutes and 192 CPU-minutes while two
other jobs shared the machine; commit 5b367f7 took 27.1 minutes and 184 CPU-minutes, commit 7583979,
before th_switches and th_bootswitch were drawn, 25.9 minutes and 182 CPU-minutes, and commit
64cf1f6 29.5 minutes and 204 CPU-minutes, on the same idle machine.
Each whole-circuit run costs about half of what it did before 64cf1f6 (doc/simulation_time.rst):
the clock is a digital oscillator straight into the sequencer, which sets no analog breakpoint at
its edges, and the relative tolerance is 5e-4 instead of 1e-4. The model bench runs its five
simulations side by side, so it lasts as long as its tone record, and the longest of the project's
rows start first. The 60 mismatch runs of the step bench are still half of the CPU time.

## Running and testing

| Command | What it does |
|---|---|
| `make test` | what CI runs: builds the sequencer and the layouts, runs the unit tests, prints th_ota's input couplings and runs `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make sim` | the whole circuit (step at both rates, sfdr, function, power, power_slowest) at CORNER (tt unless set) in one `signoff sim`, JOBS runs at a time (6 unless set) |
| `make bench BENCH=loop CORNER=ss_cold` | one bench at one corner |
| `make layout`, `make merged`, `make png` | the GDS of the drawn blocks, their extraction with merged fingers, their pictures in doc/ |
| `make couplings` | th_ota's inputs' coupling to every other net from its extraction, inp's against inn's to the mirror image (doc/wire_loads.rst) |
| `make model`, `make records` | the model's command bench at CORNER into build/model; the model over a 1024-level ramp and a 1024-point tone (doc/model.rst) |
| `make flow` | the sequencer through the OpenROAD flow in build/flow (doc/flow.rst) |
| `make plots` | the curves of doc/ from a fresh run at tt, outside CI, with matplotlib from PyPI in build/venv |
| `make crossed`, `make ripple-sweep` | longer sweeps outside CI: the crossings of the specification's ranges (doc/crossed_corners.rst) and the supply ripple from 1 to 50 MHz (doc/ripple.rst) |

`make sim` makes six runs, since the step bench runs at both rates. signoff prints nothing while
they run, then one line of figures a run, one line a row with its worst value, and a last line
saying that this is no sign-off and which blocks are still schematics. At tt it prints, for example:

```
step tt slow=0: settle_mv=0.034046, offset_mv=-0.1104, negative_mv=-498.4, settle_core_mv=0.030783, start_mv=32.45, cm_error_mv=12.216, vbp_kick_mv=0.44845
sfdr tt: sfdr_db=87.523, sfdr_core_db=95.023, sum_min_v=0.028875, cm_error_mv=6.8941
row settle, met on the schematic: 0.0430452 mV (at most 0.5) at tt slow=1; 2 values from 0.034046 to 0.043045
Not a sign-off. Schematic of th_drivers, th_bootswitch, th_switches, th_bias; runs in build/signoff/trackhold.sim.step+sfdr+function+power+power_slowest/spec
```

On commit 6e5d394, with five blocks extracted, `make sim` at tt took 8.0 minutes of wall time and
22.4 CPU-minutes on the otherwise idle 8-core machine. Its longest run was the sfdr bench (3.5 us
simulated, 7.9 minutes), with power_slowest at 5.1, power 4.0, the step bench 1.3 and 2.6 (10 and
1.25 MS/s) and function 1.8 minutes. The curves of doc/ (`make plots`, doc/datasheet.rst) come
from these runs.

## Tools

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog 13
(the one that matches ngspice's ivlng), Magic 8.3 with the kit's rc file and device generators,
Netgen, KLayout and its Python module (in $PYTHON_EXE), Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts with the ihp-sg13g2 platform under FLOW_HOME, Python 3, GNU make and
`signoff`, the sign-off command of this machine. signoff runs DRC, LVS and the extraction of the
drawn blocks, judges every figure against the limits of the specification and ends with one verdict
line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## Documents

| File | Contents |
|---|---|
| doc/datasheet.rst | ports, timing, conditions, every row at each corner, power by rate, noise, area, device voltages, curves |
| doc/benches.rst | the benches, the harness, the SAR's input and its charge readout, the merged fingers |
| doc/model.rst | the real-number model of the hold, its parameters and its long records |
| doc/flow.rst | the sequencer through the OpenROAD flow, its constraints and figures |
| doc/design_review.rst | the faults found in the plan and in the builds, with their fixes and the runs that cover them |
| doc/design_notes.rst | each design failure met, its cause and its fix |
| doc/simulation_time.rst | what the transient settings cost and what they change |
| doc/ripple.rst, doc/crossed_corners.rst, doc/wire_loads.rst | the supply-ripple sweep, the crossed corners, the routes between blocks against their extraction |
