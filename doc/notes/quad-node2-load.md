# Node2 load in the drawn quad

## Drawing

In each pixel of the drawn quad, node2 runs on one metal1 track at the top of the middle channel. The track starts at the middle contact of M3 (two fingers of 2 um), passes the three contacts of MC2 (two fingers of 2 by 3 um) and the drains of M11 and M12, and ends at the gate contact of M5, which is placed 0.6 um from M5's store contact. An empty track lies below it. Node3 stays between vss and vdd, and the store track is short because the store side of the lower row sits under M5 and M7 is contacted at its right end.

| Net | Wiring capacitance a pixel | Largest parts |
|---|---|---|
| node2 | 3.90 fF | vss 2.12 fF, anode 0.85 fF, win 0.37 fF, store 0.17 fF |
| node3 | 2.52 fF | vss 2.15 fF, anode 0.15 fF, node2 0.15 fF |
| store | 4.68 fF | vss 2.62 fF, follower 1.19 fF, vdd 0.40 fF, win 0.37 fF |

Each femtofarad on node2 costs about 6 mV of its pulse height and 5% of the step, against 25 mV for the pixel before its rework. The larger MC2 (about 100 fF) makes node2 less sensitive, but the step still depends steeply on the height of the node2 plateau over which M5 conducts.

## Junction of MC2

Magic writes the diffusion of the whole node2 net (2.65 um2 and 21.3 um) on the source of one MC2 finger, while every other device on node2 keeps its own area as well. The extracted node2 thus carries 4.40 um2 of junction, against 2.65 um2 drawn and 3.72 um2 in the schematic, whose MC2 is one finger of 4 um. Drawing MC2 as two separate devices does not avoid it (3.25 um2 on one source), so the extracted netlist is taken as it is.

## Step in the quad bench

The quad bench runs at tt with the window's low level at 0.145 V and one photon a pixel. Each line below changes one thing in a copy of the extracted netlist.

| Netlist | Step (mV) | Node2 peak (V) |
|---|---|---|
| Schematic | 21.62 | 0.851 |
| Extracted | 14.41 | 0.818 |
| Node2 wiring removed | 18.03 | 0.841 |
| MC2's source junction set to its own 0.6 um2 | 17.55 | 0.838 |
| Both of these | 21.94 | 0.863 |
| Store wiring removed | 16.45 | 0.819 |
| Every capacitor on win removed | 15.60 | 0.826 |
| All wiring removed, MC2's own junction | 23.54 | 0.862 |

Node2's wiring and MC2's junction account for the whole loss in this bench. The node3 wiring lengthens the delay to M3 and raises the step slightly, which is why removing all wiring gives more than the schematic.

At ss_cold the extracted step is 9.04 mV against 15.87 mV, and at ff_hot 19.76 mV against 27.67 mV. The four pixels extract alike, so quad_step_match stays below 0.01% at every corner.

## Step in the column

The column was simulated with both quads extracted, in the mismatch bench at code 18 at tt, no mismatch. The window line's extracted load is 20.2 fF a quad, 40.5 fF for the column, against the 25 fF that `spice/ingate.spice` estimates, and vwl rises with it by about 1 mV for each femtofarad. vwl is 0.129 V with no wiring on win, 0.153 V with the 25 fF estimate and 0.167 V with the extracted line.

| Netlist | vwl (V) | Mean step (mV) |
|---|---|---|
| Schematic, estimated wire loads | 0.152 | 19.17 |
| Extracted quads | 0.167 | 10.57 |
| Extracted, win's capacitors replaced by the 25 fF estimate | 0.153 | 13.74 |
| Extracted, every capacitor on win removed | 0.129 | 17.82 |
| Extracted, node2 wiring removed | 0.164 | 14.03 |
| Extracted, MC2's own junction | 0.167 | 13.16 |
| Extracted, both node2 changes | 0.164 | 17.45 |
| Extracted, store wiring removed | 0.167 | 12.08 |

The extracted step is 55% of the schematic's. About a quarter of the loss comes from the window line's load through vwl, and the rest from node2 (its wiring, MC2's junction and its 0.37 fF to win) and from the store wiring. A higher code lowers vwl and recovers only part of the step. At code 23 the extracted column is back at the schematic's vwl (0.153 V) with a step of 12.54 mV, and at code 31, the top of the trim string, vwl is 0.130 V and the step 16.11 mV. With the extracted quads, the column thus cannot reach a 20 mV step at tt.

In the gate bench at tt, the full step is 10.66 mV extracted against 19.35 mV for the schematic. The mid-window share is 99.9% against 100.0%, the late share 2.0% against 0.4%, and the 1.0 ns mid-window share 99.6% against 100.4%. The window line rises in 90 ps against 72 ps.

## Simulating the column with extracted quads

The column's configuration lists the quad as a cell of its own, and the estimated wire loads of the lines that the quad now carries are dropped:

1. `signoff/ingate.toml` gains a `[[cell]]` with `name = "pixel_quad"`, `schematic = "build/netlist/pixel_quad.spice"` and `layout = "build/layout/pixel_quad.gds"`.
2. `spice/ingate.spice` loses Ccol_wire, Cwin_wire and Crst0_wire to Csel7_wire. Cref_wire stays, at 47.2 fF, twice the extracted col (23.6 fF a quad), so that the reference line still matches the column line. Crst_ref_wire stays at 5 fF.
3. The store probes in `benches/mismatch.sp` and `benches/gate.sp` take the extracted form, xdut.xquad0.xpixel0_store and so on, because signoff converts a dotted name one level down only.

## Trim range for the extracted quads

The extracted quads lower the step at every window level, but the step stays linear in vwl, about 0.17 mV for each millivolt at tt, 0.18 at ss_cold and 0.16 at ff_hot. The fix is a lower trim range, not a lighter pixel. The bench levels vtrim_hi and vtrim_lo went from 0.2 V and 0.1 V (3.125 mV a code) to 0.17 V and 0.01 V (5 mV a code), and the decks that take a fixed code use code 17.

The level buffer sits above its tap by 16 to 50 mV with the windows running, more at the bottom of the range, where its output NMOS leave saturation; the trim takes that offset in. The stability bench now also checks the loop with vwl near 0.07 V.

Mismatch bench without mismatch, extracted quads and sink, with the window driver's 16 um output NMOS (`make code-sweep`, 2026-12-20, the design of commit 6e01c78):

| Code | tt vwl (V) | tt step (mV) | ss_cold vwl (V) | ss_cold step (mV) | ff_hot vwl (V) | ff_hot step (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.181 | 8.80 | 0.179 | 6.00 | 0.187 | 12.42 |
| 8 | 0.144 | 13.87 | 0.142 | 10.78 | 0.152 | 17.51 |
| 12 | 0.126 | 16.89 | 0.124 | 13.84 | 0.135 | 20.36 |
| 16 | 0.109 | 20.18 | 0.106 | 17.26 | 0.119 | 23.31 |
| 17 | 0.105 | 21.01 | 0.101 | 18.17 | 0.115 | 24.02 |
| 20 | 0.093 | 23.57 | 0.089 | 20.96 | 0.104 | 26.17 |
| 24 | 0.078 | 26.86 | 0.074 | 24.65 | 0.091 | 28.85 |
| 28 | 0.066 | 29.82 | 0.061 | 27.94 | 0.081 | 31.18 |
| 31 | 0.059 | 31.74 | 0.053 | 30.09 | 0.074 | 32.65 |

20 mV falls between codes 15 and 16 (tt), near code 19 (ss_cold) and between 11 and 12 (ff_hot), with 6.0 to 32.7 mV across the range. One code moves the step by about 0.85 mV, 4% of 20 mV, and the trim's rounding trial halves that.
