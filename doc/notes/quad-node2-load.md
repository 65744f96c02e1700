# Node2 load in the drawn quad

## Failure

The first drawing of the pixel quad passed DRC and LVS, but its extracted pixels counted almost nothing. In the quad_match bench at tt (vwl 0.19 V, one photon a pixel), the step was 0.08 mV against 17.1 mV for the schematic, and the node2 peak was 0.772 V against 0.888 V.

## Cause

The step is the charge that M5 passes while node2 is above its threshold, so it falls steeply with the node2 peak, and the peak falls by about 25 mV for each femtofarad on node2. The first drawing took node2 from its drains in the upper row to M5's gate through two routing channels and a metal2 link, beside the store and win tracks. Node3 did the same beside the anode, with 2.2 fF of coupling to it, so M3 followed the anode's edge instead of its delayed copy.

A second part of the load comes from the extraction. For MC2, whose source and drain are both node2, Magic writes the diffusion area and perimeter of the whole node2 net on MC2's source (as=1.10 um2, ps=10.4 um), while every other device on node2 keeps its own area too. Node2 thus carries its junction capacitance about twice.

## Fix

The gates of MC10, M3, MC2 and M5 now face the middle channel, so node2 and node3 each stay on one metal1 track there. Node2 is the track nearest to its drains, with an empty track below it, and node3 lies between vss and vdd. M3 has its longer diffusion on its vss side only. Node2 then carries 2.0 fF of wiring and node3 1.9 fF, and the extracted step at tt is 4.6 mV.

The rest of the loss is split about evenly between the two causes. With node2's wiring removed from the extracted netlist, the node2 peak rises from 0.783 V to 0.839 V. With MC2's junction set to its own 0.3 um2, it rises to 0.820 V. With both, it is 0.887 V, as in the schematic. A drawing cannot remove much more than this, so the reworked pixel must keep its step with about 3 fF more on node2 than the schematic shows. Making up the present factor of four at 6 to 8% a code would take 19 to 24 codes of the 32 (an estimate, not run through the column), so signoff/ingate.toml takes the quad's layout only with the reworked pixel.
