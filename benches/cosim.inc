* th_sequencer RTL in d_cosim (Icarus), bridged to the analog nodes
* The including deck defines vddd and drives the digital clock seq_clk_d. $ROOT is the project's
* root, which signoff fills in.
* A missing vvp file is only a message (Unable to open input file) and ngspice runs on with
* dead outputs, so every bench that includes this must see the sequencer's edges.

* inputs
aseq_adc [rst_n slowest slow] [seq_rst_n_d seq_slowest_d seq_slow_d] seq_adc
.model seq_adc adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

* Sequencer, ports in module order. d_cosim takes the vector port rate bit by bit, most
* significant first, so slowest comes before slow.
aseq [seq_clk_d seq_rst_n_d seq_slowest_d seq_slow_d]
+ [seq_track_d seq_track_early_d seq_hold_d seq_ota_on_d seq_sample_d seq_clear_d] null seq_rtl
* The sequencer's outputs follow its inputs by 300 ps, more than the decks' largest time step of
* 250 ps. d_cosim runs Icarus only at accepted time points, and an output that it finds further
* back than this delay makes it cut the step and rerun, which with the digital clock moved Icarus's
* time backwards and failed the run ("time reversal in Icarus Shim VPI").
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/th_sequencer.vvp"] delay=300p)

* outputs
aseq_dac [seq_track_d seq_track_early_d seq_hold_d seq_ota_on_d seq_sample_d seq_clear_d]
+ [seq_track_q seq_track_early_q seq_hold_q seq_ota_on_q seq_sample_q seq_clear_q] seq_dac
.model seq_dac dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* reset levels for the operating point
* ngspice finds the operating point before the sequencer's first event, with every bridge output
* low, which no state of the sequencer gives: the outputs and cmfb float and the bias replicas
* start far from their levels. Until 2 ns, when the sequencer has long taken its reset, each
* phase is held at its level in reset, so the run starts from the reset state.
.param treset_levels=2n
bseq_track seq_track 0 v = time < {treset_levels} ? 0 : v(seq_track_q)
bseq_track_early seq_track_early 0 v = time < {treset_levels} ? v(vddd) : v(seq_track_early_q)
bseq_hold seq_hold 0 v = time < {treset_levels} ? 0 : v(seq_hold_q)
bseq_ota_on seq_ota_on 0 v = time < {treset_levels} ? 0 : v(seq_ota_on_q)
bseq_sample seq_sample 0 v = time < {treset_levels} ? 0 : v(seq_sample_q)
bseq_clear seq_clear 0 v = time < {treset_levels} ? v(vddd) : v(seq_clear_q)
