Wire loads: estimates against the extracted layout
==================================================

Before the core was drawn, every schematic carried ideal capacitors for its wiring and for the
MIM plates' capacitance to the substrate. Those estimates split into two kinds. Routes between
blocks (the outputs, the summing nodes and cmfb) stay in th_core as the subcircuit th_wires,
which the loop bench shares, because no top level is drawn yet. Everything inside th_ota, th_cmfb
and th_caps is now taken from the extraction, so the cells' own estimates were removed.

The extracted figures below come from ``signoff extract`` on the layouts that ``make layout``
writes (parasitics "c", Magic's rules for the kit), summed per net over every capacitor of the
extracted netlist. "Total" counts coupling to every other net, "to ground" only the part to vssa
and the substrate. Magic extracts no n-well capacitance, so the PMOS well nodes (tail, vdda) read
low. The device junctions are in the extracted devices' areas and are not in these sums.

Estimates that moved to th_core
-------------------------------

These stay estimates until the core's top level is drawn.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Net
     - Estimate
     - Route
   * - voutp, voutn
     - 20 fF each
     - OTA outputs to the flip and reset switches, the CMFB and the SAR pins
   * - sum_p, sum_n
     - 8 fF each
     - hold capacitors to the OTA inputs and the summing-node switches
   * - cmfb
     - 20 fF
     - CMFB to both second-stage PMOS loads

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
     - 45.6 fF, 43.0 fF
     - 11.0 fF, 12.8 fF
   * - th_ota
     - d1p, d1n
     - 55 fF (10 fF wire, 45 fF resistor body)
     - 72.2 fF, 73.5 fF
     - 26.9 fF, 27.1 fF
   * - th_ota
     - g1
     - 110 fF
     - 120.1 fF
     - 77.1 fF
   * - th_ota
     - tail
     - 10 fF
     - 50.2 fF
     - 0.8 fF (plus the n-well, not extracted)
   * - th_ota
     - on_b
     - 16 fF (compensation capacitor plate)
     - 64.0 fF
     - 10.6 fF
   * - th_ota
     - cmfb (inside the cell)
     - none
     - 55.7 fF
     - 5.6 fF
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
