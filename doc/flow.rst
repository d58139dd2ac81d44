Logic flow
==========

th_sequencer is taken through the stock OpenROAD-flow-scripts (ORFS) flow of the ihp-sg13g2 platform
with sg13g2_stdcell, from rtl/th_sequencer.sv to a routed and filled layout, by flow/flow.sh. The
script runs ORFS in a work folder outside the sources (build/flow, or $SIGNOFF_DIR under signoff)
with flow/config.mk and flow/constraint.sdc, on two cores. It then runs the platform's KLayout DRC
deck on the final GDS and times the routed design in OpenROAD's STA once for each Liberty corner,
with only that corner loaded and the flow's extracted SPEF. benches/flow_figures.py reads the
reports and prints the figures. ``make flow`` runs all of it, and signoff runs it as the command
bench flow.

The library has no falling-edge flip-flop, so Yosys maps the four falling-edge registers (track,
track_early, clear and sample_cut) onto rising-edge sg13g2_dfrbpq_1 cells behind an inverter of
clk, and the clock tree step places a copy of that inverter beside each of them. The timing
reports show these registers on the inverted clock (clk'), half a period from the others.

The flow repairs timing at both corners (CORNERS = slow fast) to a 50 ps margin, with the clock
tree's clusters held to the Liberty fanout limit of 8, routing tracks on the cells' grid and a
limit of 20 detailed-routing iterations. The constraints are:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clock clk
     - 6.25 ns (160 MHz)
     - 
   * - clock uncertainty
     - 0.10 ns setup, 0.05 ns hold
     - cycle jitter of the clock source, and margin in hold
   * - derate
     - 1.05 late, 0.95 early, cells and wires
     - on-chip variation
   * - inputs (rst_n and every other input but clk)
     - driven by sg13g2_buf_4, input delay 1.5 ns max and 0 min
     - registers of the microcontroller's logic
   * - rst_n and the rate pins
     - at most 6.25 ns to the first flop (clock latency ignored), no hold check
     - each passes a two-flop synchroniser, and the bits of a multi-bit rate select are taken in the same or the next cycle
   * - outputs
     - 10 fF load
     - first inverter of a th_drivers chain (about 7 fF) and its route
   * - outputs
     - output delay 1.0 ns max against both edges of clk, 0 min
     - a phase settles 1 ns before the opposite edge, which keeps 1 ns of every half-cycle gap for the drivers' skew

The rate pins are named in the SDC only as the inputs other than clk and rst_n, so the same file
serves the one pin slow and a rate select of two pins or a two-bit port. A unit test reads it on a
netlist with a two-bit rate port and checks that both bits are constrained.

The figures below come from the flow bench in the ``.ci/run`` of commit 7583979 (the run named in the
README), on the sequencer with its two-bit rate code; the runs of commits e2873ab and 487e39b gave
the same. The
first run of the flow, on the one-pin sequencer of commit cfc86c9, gave 1613 um2 in 91 cells and a
hold slack of 0.063 ns at the fast corner, and took 114 s for ``make flow``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner (1.08 V, 125 C)
     - Fast corner (1.32 V, -40 C)
   * - setup slack
     - 1.217 ns
     - 1.681 ns
   * - hold slack
     - 0.227 ns
     - 0.067 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - violations
     - 0: detailed routing, antenna and KLayout DRC together
   * - standard-cell area
     - 2225 um2 in 124 cells, fillers not counted
   * - core
     - 71.52 x 68.04 um
   * - die
     - 107.10 x 107.10 um, with the power ring around the core

violations adds the router's count after its last iteration, the net violations of the antenna
check after routing and the errors of the KLayout deck sg13g2_minimal.lydrc, the one that ORFS's
``make drc`` runs. The deck runs without its density rules. ORFS's own ``make drc`` on the same layout
finds 15 errors, each a density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2,
globally or in 800 um tiles), which a block of about 100 um without fill cannot meet and which belong to
the chip once it is filled. Every endpoint is constrained (check_setup reports nothing) and every
driven net carries the SPEF at both corners. The bench exits non-zero, without figures, when a step
of the flow fails or a report is missing or cannot be read.


