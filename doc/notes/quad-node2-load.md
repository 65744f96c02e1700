# Node2 load in the drawn quad

## Failure

The first drawing of the pixel quad passed DRC and LVS, but its extracted pixels counted almost nothing. In the quad_match bench at tt (vwl 0.19 V, one photon a pixel), the step was 0.08 mV against 17.1 mV for the schematic, and the node2 peak was 0.772 V against 0.888 V.

## Cause

The step is the charge that M5 passes while node2 is above its threshold, so it falls steeply with the node2 peak, and the peak falls by about 25 mV for each femtofarad on node2. The first drawing took node2 from its drains in the upper row to M5's gate through two routing channels and a metal2 link, beside the store and win tracks. Node3 did the same beside the anode, with 2.2 fF of coupling to it, so M3 followed the anode's edge instead of its delayed copy.

A second part of the load comes from the extraction. For MC2, whose source and drain are both node2, Magic writes the diffusion area and perimeter of the whole node2 net on MC2's source (as=1.10 um2, ps=10.4 um), while every other device on node2 keeps its own area too. Node2 thus carries its junction capacitance about twice.

## Fix

The gates of MC10, M3, MC2 and M5 now face the middle channel, so node2 and node3 each stay on one metal1 track there. Node2 is the track nearest to its drains, with an empty track below it, and node3 lies between vss and vdd. M3 has its longer diffusion on its vss side only. Node2 then carries 2.0 fF of wiring and node3 2.1 fF.

The anode track must also stay clear of the follower and store tracks. When three pairs of nets were first put end to end on shared tracks, the anode ran beside the follower for 6 um and coupled 0.72 fF to it and 0.12 fF to the store, and the step at ss_cold fell by 10%. With the anode between the empty track and vss, those couplings are 0.02 fF or less. The extracted step in the quad bench is then 5.5 mV at tt, 3.2 mV at ss_cold and 9.3 mV at ff_hot, against 17.2, 15.6 and 21.2 mV for the schematic.

The rest of the loss is split about evenly between node2's wiring and its doubled junction. In the drawing before the shared tracks, removing node2's wiring from the extracted netlist raised the node2 peak at tt from 0.783 V to 0.839 V, setting MC2's junction to its own 0.3 um2 raised it to 0.820 V, and both together gave 0.887 V, as in the schematic. A drawing cannot remove much more than this, so the reworked pixel must keep its step with about 3 fF more on node2 than the schematic shows. In the mismatch bench at code 21 (vwl 0.26 V, tt), a column with both quads extracted gave a step of 1.04 mV a pixel, so signoff/ingate.toml takes the quad's layout only with the reworked pixel. That run also showed that the column benches must probe an extracted store as xdut.xquad0.xpixel0_store, because the dotted schematic name is not found one level down.
