# Dual-rate differential track-and-hold (IHP SG13G2)

This is a differential track-and-hold for the capacitive DAC of a 10-bit SAR ADC in a low-power
microcontroller. It samples at 10 MS/s or 1.25 MS/s, selected by one pin, and settles a 0.5 V
differential step to 0.5 mV within its 50 ns hold. The OTA is powered only for a fixed ten-cycle
pulse around each hold, with the same bias and the same pulse at both rates, so at 1.25 MS/s it
spends an eighth of the amplifier energy that it spends at 10 MS/s. Only the bias generator stays
on. Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and rppd.

```
         50 ohm       th_bootswitch        th_caps (1 pF per side)
vinp ---/\/\/---+---[gate-boosted NMOS]---plate_p ||---- sum_p ---+---(-) th_ota (+)--+--- voutp --- SAR 1 pF
vinn ---/\/\/---+---[gate-boosted NMOS]---plate_n ||---- sum_n ---+---(+)          (-)-+--- voutn --- SAR 1 pF
                                             |                   |                     |
                          th_switches: plate to vout on hold, sum to vcmi on track_early,
                                       vout to vcm on track            th_cmfb (switched capacitor) -> cmfb
th_bias (always on, start-up) -> vbn vbp vbcm vpre      th_drivers <- th_sequencer (clk 160 MHz, rst_n, slow)
```

In track the input plates follow the input through the bootstrapped switches while the summing
plates sit at vcmi. The summing-node switches open one cycle before the input switches (bottom-plate
sampling). In hold the input plates flip to the OTA outputs, so the output equals the sampled input
with a gain of one that no capacitor ratio sets. The outputs are reset to vcm during track, so each
hold starts from zero differential.

## Results

The table is spec/table.md of a `.ci/run` on a clean clone of commit 6fb5e11, on 2026-12-20, which ended
SIGNOFF OPEN in 16 minutes of wall time on 8 cores (108 CPU-minutes). Every figure comes from the
schematic, with estimated wire loads and MIM plate capacitance, since no block is drawn yet. The rows
without a figure have no bench yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.5 V differential step, error when the SAR samples, 46.9 ns into the 50 ns hold, OTA power-on included, both rates | at most 0.5 | 0.14423 | mV | ss_cold slow=0 | 0.0053261 | 0.14423 | met on the schematic |
| SFDR, 0.9 Vpp at bin 13 of 32 coherent samples, 10 MS/s | at least 60 | 70.406 | dB | ss_cold | 70.406 | 93.38 | met on the schematic |
| step settling, every one of 30 mismatch samples, 1.08 V slow, -40 and 85 C | at most 1 | 0.33363 | mV | ss_cold temp=-40 sample 6 | 0.0028326 | 0.33363 | met on the schematic |
| input-referred offset sigma, untrimmed, from the mismatch run | at most 3 | 1.1139 | mV | ss_cold temp=85, sigma of 30 samples | 1.0936 | 1.1139 | met on the schematic |
| OTA differential phase margin in the hold configuration | at least 55 | 59.883 | deg | ff_hot | 59.883 | 74.296 | met on the schematic |
| analog-supply average power at 10 MS/s | at most 0.8 | 0.3559 | mW | tt | 0.3559 | 0.3559 | met on the schematic |
| analog-supply power at 1.25 MS/s over that at 10 MS/s | at most 0.35 | 0.202 |  | tt | 0.202 | 0.202 | met on the schematic |
| largest difference of the model's held values from the transistors over the 32-sample record | at most 1 |  | mV |  |  |  | not measured |
| SFDR stretch on the transistors | at least 66 | 70.406 | dB | ss_cold | 70.406 | 93.38 | met on the schematic (stretch) |
| SFDR of the model | at least 66 |  | dB |  |  |  | not measured (stretch) |
| SNDR of the model, noise estimated from .noise | at least 58 |  | dB |  |  |  | not measured (stretch) |
| from power-up, five held DC levels against the input, typical corner | at most 3 | 1.013 | mV | tt | 1.013 | 1.013 | met on the schematic |
| from power-up, five held DC levels against the input, every corner | at most 3 | 1.2679 | mV | ff_hot | 1.013 | 1.2679 | met on the schematic |
| common-mode loop phase margin in the hold configuration | at least 45 | 103.6 | deg | ss_cold | 103.6 | 105.81 | met on the schematic |
| bias generator from a supply ramp to within 2% of its final current | at most 1 | 0.81178 | us | ss_cold | 0.4869 | 0.81178 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| setup slack, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| power delivered by vcm and vcmi at 1.25 MS/s, which stays near zero only if every OTA current is cut while off | at most 5 | 0.79879 | uW | tt | 0.79879 | 0.79879 | met on the schematic |

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 1.0 Vpp at 0.6 V common mode, from 50 ohm |
| voutp, voutn | out | held output into the SAR's sampling switch and 1 pF per side |
| vcm | in | output common mode, 0.6 V |
| vcmi | in | summing-node level, 0.25 V |
| clk | in | 160 MHz |
| rst_n | in | asynchronous assert, synchronous release; every switch open and the OTA off while low |
| slow | in | 0 for 10 MS/s, 1 for 1.25 MS/s, taken at the start of a frame |
| sample | out | high while the SAR may sample; it falls 46.9 ns into the hold |
| vdda, vssa | supply | 1.08 to 1.32 V analog; the sequencer runs on vddd, equal to vdda |

## Timing

One fast frame is 16 cycles of the 160 MHz clock and a slow frame is 128. Cycle k = 0 is the first hold
cycle, and N is the frame length.

| Phase | Rises | Falls |
|---|---|---|
| hold | k = 0 | k = 8 |
| track | k = 8.5 | k = N - 0.5 |
| track_early | k = 8.5 | k = N - 1.5 (the sampling instant) |
| ota_on | k = N - 2 | k = 8 |
| sample | k = 0 | k = 7.5 |

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: th_bootswitch, th_switches, th_caps, th_ota, th_cmfb, th_bias, th_drivers, and th_core above them |
| rtl/ | th_sequencer.sv |
| benches/ | ngspice decks, the whole circuit's harness, the SAR input model, the d_cosim hook of the sequencer, measure.py (figures from the waveforms) |
| signoff/ | trackhold.toml, the locked limits trackhold.limits.toml and the pending list |
| tests/ | unit tests of measure.py, the sequencer testbenches, planted faults, test inputs in tests/cases/ |
| doc/ | design_review.rst and design_notes.rst |

## Benches

Every bench is a plain ngspice deck in benches/. The whole-circuit decks share benches/harness.inc:
supplies, vcm and vcmi through 50 ohm with 10 pF, the 160 MHz clock with 100 ps edges, the sequencer's
RTL in d_cosim (Icarus) behind bridges with 100 ps edges, 50 ohm on each input pin, th_core, and the
SAR's input. The SAR is modelled as its sampling gate (a long-channel transmission gate of kit devices
driven by sample) and 1 pF per side. Its capacitors keep their charge while sample is low, as a real
DAC does, and are cleared to vcm only while the ADC is in reset. A held value is read on the SAR's
capacitors where the fall of sample begins, so the charge that the SAR's own gate injects is not
counted against the track-and-hold. benches/measure.py turns each deck's waveforms into figures.

| Bench | What it runs | Figures | Simulated | CPU at tt |
|---|---|---|---|---|
| step | a zero sample, a held -0.5 V, then +0.5 V whose hold is stretched by stopping the clock before sample falls; settle_mv is the change on the SAR capacitors from that instant to 200 ns later | settle_mv, offset_mv, start_mv, negative_mv | 0.52 us (10 MS/s), 2.71 us (1.25 MS/s) | 49 s, 128 s |
| sfdr | 0.9 Vpp at 13/32 x 10 MHz, two frames in, then 32 held values | sfdr_db, sum_min_v | 3.51 us | 325 s |
| function | supply ramp, reset released 1 us later, a first frame, then five DC levels | error_mv | 1.71 us | 114 s |
| power | one slow frame after 1 us, then four fast frames, tone at the input | fast_mw, slow_mw, ratio, ota_fast_ua, ota_slow_ua, reference_uw | 2.97 us | 169 s |
| loop | Middlebrook double injection at the OTA inputs and at the cmfb node, in the hold configuration with the real switches and capacitors | pm_deg, cm_pm_deg, ugf_mhz, dc_gain_db | AC | 2 s |
| startup | th_bias alone from a 100 ns supply ramp, with its loads | time_us | 10 us | 2 s |
| sequencer | the RTL's self-checking testbench and reset test in Icarus | failures, reset_unknowns | RTL | 8 s |

The whole circuit costs 0.8 to 1.6 CPU-minutes per simulated microsecond at tt on this machine (one
thread a run), the most where the clock edges are densest for the time simulated. The power figures
count the power that vcm and vcmi deliver as well as vdda. Note that the first hold after reset is
not judged by the function bench: while reset is asserted every switch is open and the outputs float,
and their return to vcm at the first track kicks the bias lines (see the pending list).

## Tools

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog 13
(the one that matches ngspice's ivlng), Python 3, GNU make and `signoff`, the sign-off command of
this machine. signoff judges every figure against the limits of the specification and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit (step, sfdr, function, power) at tt and prints its figures |
| `make bench BENCH=loop CORNER=ss_cold` | one bench at one corner |
| `make test` | CI: builds the sequencer, runs the unit tests and `signoff run signoff/trackhold.toml`, then prints signoff/pending |
