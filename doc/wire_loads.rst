Wire loads: estimates against the extracted layout
==================================================

Before the core was drawn, every schematic carried ideal capacitors for its wiring and for the
MIM plates' capacitance to the substrate. Those estimates split into two kinds. Routes between
blocks (the outputs, the summing nodes and cmfb) stay in th_core as the subcircuit th_wires,
which the loop bench shares, because no top level is drawn yet. Everything inside th_ota, th_cmfb
and th_caps is now taken from the extraction, so the cells' own estimates were removed.

The extracted figures below come from ``signoff extract`` on the layouts that ``make layout``
writes (parasitics "c", Magic's rules for the kit), summed per net over every capacitor of the
extracted netlist, on commit 85d85ed. "Total" counts coupling to every other net, "to ground" only the part to vssa
and the substrate. Magic extracts no n-well capacitance, so the PMOS well nodes (tail, vdda) read
low. The device junctions are in the extracted devices' areas and are not in these sums.

Estimates that moved to th_core
-------------------------------

These stay estimates until the core's top level is drawn. Each of these nets already carries the
extracted wiring inside the drawn cells it joins, which the last column sums (totals as below).

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 34

   * - Net
     - Estimate
     - Route
     - Extracted inside the cells
   * - voutp, voutn
     - 20 fF each
     - OTA outputs to the flip and reset switches, the CMFB and the SAR pins
     - 92.6 fF, 91.3 fF (th_ota 45.2 and 43.9, th_switches 37.7, th_cmfb 9.7)
   * - sum_p, sum_n
     - 8 fF each
     - hold capacitors to the OTA inputs and the summing-node switches
     - 55.9 fF, 56.0 fF (th_caps 33.8, th_ota's inputs 17.3 and 17.4, th_switches 4.8)
   * - cmfb
     - 20 fF
     - CMFB to both second-stage PMOS loads
     - 61.2 fF (th_ota 48.5, th_cmfb 12.7)

Estimates inside the drawn cells
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 22 22

   * - Cell
     - Net
     - Old estimate
     - Extracted, total
     - Extracted, to ground
   * - th_ota
     - outp, outn
     - 60 fF (Miller capacitor plate)
     - 45.2 fF, 43.9 fF
     - 10.9 fF, 11.0 fF
   * - th_ota
     - d1p, d1n
     - 55 fF (10 fF wire, 45 fF resistor body)
     - 73.3 fF, 75.0 fF
     - 27.5 fF, 26.9 fF
   * - th_ota
     - g1
     - 110 fF
     - 113.9 fF
     - 78.1 fF
   * - th_ota
     - tail
     - 10 fF
     - 51.5 fF
     - under 0.1 fF (plus the n-well, not extracted)
   * - th_ota
     - on_b
     - 16 fF (compensation capacitor plate)
     - 61.6 fF
     - 10.2 fF
   * - th_ota
     - cmfb (inside the cell)
     - none
     - 48.5 fF
     - 6.4 fF
   * - th_ota
     - inp, inn
     - none
     - 17.3 fF, 17.4 fF
     - 0.6 fF each
   * - th_cmfb
     - outp, outn
     - 20 fF each (sense capacitor plate)
     - 9.7 fF each
     - 5.1 fF each
   * - th_cmfb
     - cmfb (inside the cell)
     - none
     - 12.7 fF
     - 4.6 fF
   * - th_caps
     - plate_p, plate_n
     - 100 fF each (10% of the hold capacitance)
     - 57.8 fF each
     - 29.8 fF each (16.0 to vssa, 13.8 to the substrate)
   * - th_caps
     - sum_p, sum_n (inside the cell)
     - none
     - 33.8 fF each
     - 13.5 fF each
   * - th_switches
     - plate_p, plate_n
     - 10 fF each
     - 10.7 fF each
     - 0.43 fF each (7.75 fF of it to its own output)
   * - th_switches
     - vcm
     - 10 fF
     - 61.1 fF
     - 6.2 fF (19.4 fF to each output)
   * - th_switches
     - outp, outn (inside the cell)
     - none
     - 37.7 fF each
     - 2.5 fF each
   * - th_bootswitch
     - boost
     - 5 fF
     - 10.2 fF
     - 3.9 fF (2.2 fF to top, 2.0 fF to track)
   * - th_bootswitch
     - top
     - 4 fF (wire and n-well)
     - 12.7 fF
     - 4.2 fF, without the n-well of xcharge and xconnect, which Magic does not extract
   * - th_bootswitch
     - bottom
     - 80 fF (10% of the MIM)
     - 22.9 fF
     - 13.7 fF

The MIM bottom plate is Metal5, high above the substrate, so the old 10% plate estimate was about
three times too large. The first-stage outputs d1p and d1n carry about 18 fF more than estimated,
mostly coupling to the load sources, tail and g1 that the interdigitated rows bring close. Both
sides of every pair agree within 3 fF, and the summing nodes and plates of th_caps agree exactly,
because the n side is drawn as the p side's image.

Input routes of th_ota
----------------------

A differential pair turns any difference between its inputs' couplings into a differential error
whenever the other net moves, so inp and inn are drawn to see the same neighbours. The pair's
fingers are in common centroid (inp, inn, inn, inp twice over, a dummy at each end), and each input
reaches its gates on two metal3 track levels above the pair: the near level on its own side of the
axis (inp on the left) and the far level on the other side, so that both inputs run half their
length next to the tail's gate track and half next to the tail shield above. The levels cross at
the axis, where inn passes under inp on metal2. inp carries a metal2 stretch of the same length
further along its far level, so that both have the same metal under their routes. The first-stage
drains below the pair are drawn the same way, below a tail track that keeps them off the bottom
gate bars. The inputs are taken from above, on metal4 pads over their near levels 6.5 um either side
of the axis, instead of from the cell's sides, because side routes crossed different trunks on
either side (on_b, vbp and hold_b on the left, cmfb, on and vpre on the right).

``make couplings`` compares, from the extraction, inp's coupling to each net with inn's coupling to
that net's mirror image (d1p for d1n, outp for outn, cz_p for cz_n, any other net to itself). On
commit 85d85ed:

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 16 14

   * - Net
     - inp
     - Mirror
     - inn
     - Difference
   * - tail
     - 11.766 fF
     - tail
     - 11.965 fF
     - -1.7%
   * - d1p
     - 2.039 fF
     - d1n
     - 2.035 fF
     - 0.2%
   * - vssa
     - 0.590 fF
     - vssa
     - 0.570 fF
     - 3.4%
   * - vbp
     - 0.032 fF
     - vbp
     - 0.031 fF
     - 2.2%
   * - vdda
     - 0.022 fF
     - vdda
     - 0.023 fF
     - -2.2%
   * - on_b
     - 0.032 fF
     - on_b
     - 0.019 fF
     - 41.1%
   * - d1n
     - 0.022 fF
     - d1p
     - 0.019 fF
     - 12.7%
   * - cmfb
     - 0.018 fF
     - cmfb
     - 0.012 fF
     - 30.7%
   * - g1
     - 0.012 fF
     - g1
     - 0.005 fF
     - 55.9%

The two inputs couple 14.53 and 14.68 fF to the rest of the cell and 2.72 fF to each other. Every
coupling above 0.05 fF agrees within 3.4%; on the extraction of commit 13063ae the tail took
9.60 fF from inp and 11.55 fF from inn, and vdda 0.61 and 0.27 fF. The four couplings under
0.035 fF still differ by 3 to 13 aF, more than 5%, so this aim stays in signoff/pending. They follow
the order of the pair's fingers, which puts inp's at the middle and the ends: inp's gate stubs sit
nearest the axis, where g1's trunk ends and the crossing lies, and no finger order of the common
centroid gives inn the same places.

