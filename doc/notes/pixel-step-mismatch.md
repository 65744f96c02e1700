# Step mismatch between pixels

## Design

The step is the charge that M5 passes while node2 is above M5's threshold. In the reworked pixel node2 no longer peaks and falls at once. M3 is held off by a longer, LVT delay chain (M9 0.84/2, MC10 LVT 1/1.5), so node2 rises with the anode, stays within 50 mV of its 0.85 V top for about 0.35 ns and is then pulled down by a wide M3 (4/0.3). M5 conducts in saturation over that plateau, so the charge is set by the plateau level, its length and M5's drive, and M5 is weak enough (1/3.4) to be made large. MC2 (4 x 3 um, about 100 fF) keeps the plateau up against M5's larger gate.

The step still follows M5's threshold, because node2 cannot rise far above 0.9 V. MC2 only couples once its channel forms, and its threshold at a source of 0.9 V caps node2 near the anode's 1.5 V less 0.6 V, whatever its size. M5 therefore runs with about 0.3 V of overdrive, as before. The gain comes from area that the plateau allows, as this table of sensitivities shows (scratch deck of one pixel at tt, vwl set for 20 mV, threshold sigma from the kit's matching constants).

| Device | As landed: %/mV | As landed: sigma of Vth | Reworked: %/mV | Reworked: sigma of Vth |
|---|---|---|---|---|
| M5 | -1.05 | 11.9 mV | -0.85 | 3.0 mV |
| MC2 | -0.67 | 3.2 mV | -0.56 | 1.6 mV |
| M3 | +0.61 | 15.4 mV | +0.38 | 5.0 mV |
| M9 | +0.35 | 8.4 mV | +0.24 | 4.2 mV |
| MC10 | -0.14 | 4.5 mV | -0.05 | 4.5 mV |
| Predicted sigma | 16.1% | | 3.4% | |

## Attempts

Every figure below comes from the column's mismatch bench (`signoff sim signoff/ingate.toml mismatch --corner tt --samples 3`, the first three fixed seeds) unless it says scratch. Area is the sum of W x L over every device of the pixel, 19.6 um2 as landed. Supply is `windows_idd_ua` of the same bench without mismatch at the code that gives 20 mV at tt, against 8.41 uA as landed. Gate rows are the gate bench at tt.

| Attempt | Pulse path | Area | Sigma, seeds 1 to 3 | Mean | Trim (code for 20 mV at tt, ss_cold, ff_hot) | Supply | Gate mid, late |
|---|---|---|---|---|---|---|---|
| As landed | MC2 1 x 3, M3 0.84/0.15, M9 0.42/1, MC10 1 x 1, M5 0.42/0.5 | 19.6 | 22.3%, 14.0%, 18.5% | 18.3% | 20, 21, 18 (string 0.236 to 0.156 V) | 8.41 uA | met |
| 1. Plateau, small | MC2 2 x 3, M3 3/0.15, MC10 LVT 1 x 2, M5 0.5/2 | 24.7 | 4.0%, 7.0%, 4.0% | 5.0% | needs vwl of 0.105 to 0.123 V (scratch), so tt and ff_hot fall beyond code 28 with the string at its 0.1 V floor | +0.28 uA (mean of the three samples, code 27) | 100%, 95% in 1 ns (scratch) |
| 2. Plateau, long M5 (kept) | MC2 4 x 3, M3 4/0.3, M9 0.84/2, MC10 LVT 1 x 1.5, M5 1/3.4 | 34.6 | 2.3%, 4.0%, 2.2% | 2.8% | 18.5, 23.3, 12.2 (string 0.2 to 0.1 V) | +0.17 uA | 99.5%, 0.34% |
| 2b. As 2, taller MC2 | MC2 5 x 3, M5 1.2/3.4 | 38.3 | 2.3%, 4.1%, 2.3% | 2.9% | 18.6, 25.0, 11.2 (string 0.235 to 0.135 V) | +0.12 uA | 99.4%, 0.45% |
| 3. Short M5 and MC2 | MC2 16/1 (4 fingers), M3 6/0.4, M5 3/1, MC6 12 x 1 | 49.4 | 3.2%, 6.4%, 3.4% | 4.3% | 19, above 28, 7 (string 0.289 to 0.161 V) | +0.34 uA | 99.3%, 0.38% |

Attempt 1 shows the plateau alone. It loses the trim because its small M5 needs a window level near the level buffer's floor at every corner. Attempt 3 keeps every channel at or below 1 um for the reason in the next section. It breaks three rows: ss_cold cannot reach 20 mV within code 28, one LSB of 4 mV moves the step by 6.2%, and M5's wide source adds window-line capacitance worth 0.34 uA. Attempt 2b trades 3.7 um2 of MC2 for a window level 30 mV higher, which saves 0.05 uA of supply.

## Rows at the kept design

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code for 20 mV | 18.5 | 23.3 | 12.2 |
| Step change per LSB (3.125 mV) | 2.9% | 3.4% | 2.4% |
| Gate, mid-window in 1.5 ns | 99.5% | 100.1% | 99.8% |
| Gate, 1 ns after close | 0.34% | 0.35% | 0.25% |
| Gate, mid-window in 1.0 ns (stretch) | 99.8% | 95.6% | 99.4% |
| Anode 45 ns after an avalanche | -0.011 mV | 0.002 mV | -0.001 mV |
| Column output noise | 0.46 mV | 0.45 mV | 0.50 mV |
| First 16 steps, spread about their mean | 1.6% | 1.6% | 2.3% |
| First 24 steps (stretch) | 2.3% | 2.5% | 19.2% |

The flatness bench runs at code 18, which gives 25 mV steps at ff_hot, so 24 steps take the store 0.6 V down and the last few shrink. At the trimmed code the store falls 0.48 V, and a scratch staircase at the trimmed level without holds stays within 2.2 to 2.6% over 24 steps at every corner.

The bench levels vtrim_hi and vtrim_lo are now 0.2 V and 0.1 V (3.125 mV a code), and the decks that take a fixed code use code 18. The supply rises by 0.17 uA, 0.09 uA of it because the window level at tt falls from 0.19 V to 0.145 V and the rest from M5's wider source on the window line.

One row is broken. With all eight pixels counting in one window, the window line now rises 6.6 mV above its level during the pulses (0.9 mV as landed), because M5's larger gate couples node2's edges onto it. The mean step in the mismatch bench without mismatch (eight pixels lit, 19.61 mV) is then 1.5% below a lone pixel's at mid-window in the gate bench (19.92 mV), against 0.5% as landed. The trim lights all eight pixels, so the trimmed step in operation comes out about 1.5% high.

## Quasi-static limit

The kit's models are quasi-static, so they take a channel's charge as settled at every instant. That does not hold for a 3.4 um M5 at 0.3 V of overdrive, whose transit time is above 1 ns against a 0.4 ns pulse, nor for the 3 um MC2 that the landed pixel already had against a 100 ps anode edge. Running the same scratch deck with BSIM4's transient non-quasi-static (NQS) option, trnqsmod=1, on the named devices gives these steps at a fixed window level.

| Pixel | Quasi-static | NQS on M5 | NQS on MC2 | NQS on M5, MC2, M3, M9, MC10 |
|---|---|---|---|---|
| As landed | 20.0 mV | 22.6 mV | 5.8 mV | 7.4 mV |
| Kept (attempt 2) | 20.0 mV | 61.4 mV | 13.6 mV | 41.0 mV |

With NQS on M5, the kept pixel's step also depends on where the photon lands in the window (151% to 187% of the full step between 0.1 and 1.0 ns into a 1.5 ns window), because charge left in M5's channel reaches the store when the window shuts. With M5 at 1 um and MC2 at 1 um the two models agree within 40% and the profile stays within 8%, which is why attempt 3 was tried. Note that the kept figures hold for the models that sign-off uses, and that a silicon-faithful answer needs either short channels in the pulse path or a check against a non-quasi-static model.

## Select keeper and anode swing

The select keeper M12 (0.42/0.15 from node2 to vss, gate on sel) adds about 0.3 fF to node2. With it the 30-sample run at tt gives 3.48% (mean of 30 samples, `signoff sim signoff/ingate.toml mismatch --corner tt`), and the column bench at tt trims to code 19 (vwl 0.149 V) with 20.44 mV after trim and no count errors.

The step still follows the SPAD's own swing, because node2's plateau is the anode's swing less MC2's threshold. At code 18 and tt without mismatch (`make swing`), the step is 13.7 mV for a 1.45 V swing, 19.2 mV for 1.5 V and 25.8 mV for 1.55 V, which is -28% and +35%.

## Status

The kept pixel meets the specification's 6% at tt over the 30 fixed-seed samples. The quasi-static limit above stays an open point of the design review, and the drawn quad adds load to node2 that the schematic does not carry.

## Extracted quads

With both quads extracted, the trim range lowered to 0.17 to 0.01 V and the fixed-code decks at code 17, the 30-sample run at tt gave 3.33% (clean-clone CI run of commit f026e9f). The drawn node2 load lowers the plateau, and the lower vwl gives M5 the same overdrive back, so the sigma stays where the schematic put it. At code 17 and tt (`make swing`, 2026-12-20) the step is 15.49, 21.02 and 27.58 mV for swings of 1.45, 1.5 and 1.55 V, -26% and +31%.

## The third pixel

The plateau pixel's step rested on M5's channel over a 0.35 ns plateau, which the quasi-static models cannot be trusted to give (its step with BSIM4's transient NQS option on every pulse-path device was 43.9 mV against 20.4 mV), and it moved with temperature, supply and the SPAD. The third pixel takes a packet that settles. M5 (LVT 4/0.35) empties a bucket capacitor to vwl during the pulse, the window's closing edge turns M14 on, and the transfer device M13 refills bucket and fill from the store to a cut-off set by a replica of M13 in the column, until the clock's next rise parks them at vq through M15. The step is the bucket's charge between vwl and the cut-off, so a lower vwl still gives a larger step and the controller's search is unchanged.

Every attempt below ran at a fixed window level (vwl 0.09 to 0.11 V, an ideal source through 50 Ohm) in a scratch deck of one pixel with the real window driver, unless it names the column's mismatch bench (`signoff sim ... mismatch --corner tt --samples 3`, the first three fixed seeds, schematic quads). Area is the sum of W x L over the pixel's transistors.

| Attempt | Packet | Area | Sigma, seeds 1 to 3 | What it showed |
|---|---|---|---|---|
| 1 | bucket MOS 0.5 x 0.5 (gate on vrst), store MC6 2 x 1, M5 1/0.35, MC2 8/0.5, preset to vq | about 22 um2 | not run | 14.7 mV, and the store lost 13 mV in 100 us in the dark: the window edge kicked the small fill node down to 0.62 V, where M13 conducts |
| 2 | store MC6 4 x 4, bucket MOS 1 x 1, MOS capacitor on fill, M5 2/0.35 | about 40 um2 | not run | M5 could not empty the larger bucket within the pulse: no step |
| 3 | M5 4/0.35, MC2 24/0.5 in four fingers | 47 um2 | not run | 30 mV at every corner, 0 to 70 C within 2.6%, NQS 5% (hand-set junction areas); with the schematic's junction areas node2 fell to 0.75 V and M5 stopped emptying the bucket above vwl 0.07 V |
| 4 | MC2 in an isolated p-well, body on node2 | 47 um2 | not run | step straight in vwl up to 0.19 V at every corner; NQS on every pulse-path device +3.2%, +2.3%, +3.9% at tt, ss_cold, ff_hot; swing 1.45 / 1.55 V within 1%; 0 and 70 C within 0.5%, 1.7 and 1.9 V +4.6% and -1.3% |
| 5 | as 4, bucket MOS 1 x 0.33, in the column at code 17 | 46 um2 | 1.17%, 3.41%, 1.98% (mean 2.19%) | eight lit against one 0.3 to 0.9%; fixed code at tt: 0 and 70 C within 0.1%, 1.7 V +6.0%, 1.9 V -2.0% |
| 6 | as 5, clock high 22.5 ns instead of 25 ns | 46 um2 | not rerun | the preset fell in the same instant as the window opened, and the order of the two edges moved the step by up to 8%; with the preset falling 2.5 ns earlier a mid-window photon gives 100.0%, 99.4% and 99.8% of a full step |
| 7 | bucket MIM 1.5 x 1.5, M15 LVT 0.42/0.35 | 45 um2 | see the kept design | Magic wrote the whole diffusion of the bucket on the MOS bucket capacitor, which overstated the drawn step by about 16%, and the bucket's gate on vrst coupled every lit pixel into the others; a standard M15 could not lift fill to vq from a 1.7 V gate at ss_cold, so a photon 50 ns after another counted 4.8% more |

A MIM capacitor on fill as well made the column's transient about ten times slower (3 us of the column bench in 296 s against 35 s), as did a MOS capacitor with its gate on fill. Fill keeps a MOS capacitor with its channel on fill and its gate on vrst.
