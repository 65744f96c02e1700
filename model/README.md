# Column model

The column model is a real-number SystemVerilog description of the ingate column for Icarus Verilog 13 (`iverilog -g2012`). Its top module, `ingate`, has the ports of the transistor column in `spice/ingate.spice` under the same names, with the analog ports as `real` and the controller's lines as `logic`. `vtransfer` is accepted and left unused, because the cut-off level that it sets in the pixels is the fitted CUT_V. Each block of the column is one module, instantiated under the name it has in the block list below.

## Blocks

| Instance | Module | Behaviour |
|---|---|---|
| `string` | `trim_string` | tap = vtrim_hi - (vtrim_hi - vtrim_lo) k / 32, for the code k from 0 to 31 |
| `buffer` | `level_buffer` | vwl moves toward LEVEL_SHIFT_V + LEVEL_GAIN tap with the time constant LEVEL_TAU_US, and each counted photon lifts it by LEVEL_LIFT_MV times its share |
| `driver` | `window_driver` | the line goes to vwl WINDOW_OPEN_DELAY_NS after `window` rises with `win_en` high, and to vdd WINDOW_CLOSE_DELAY_NS after it falls |
| `pixel0` to `pixel7` | `pixel` | each avalanche in a window lowers the store by s(n, vwl) g(t), as below, at the next rise of the preset, and the store droops by DROOP_MV_PER_US |
| `reference` | `reference_follower` | `rst_ref` holds the replica at vref, and its release leaves vref - REFERENCE_RELEASE_MV |
| `sink` | `column_sink` | col is the selected pixel's follower plus read noise, and 0 V with no pixel selected |
| `comparator` | `comparator` | on the rise of `compare`, decision = col - ref_out + FOLLOWER_GAIN offset > 0 |

`ingate` drives the pixels' preset line high while `clk` is high or `win_en` is low, as the kit gate in the column does.

A pixel counts an avalanche when its anode crosses 0.75 V upward, unless it is selected or in reset. The avalanche empties the pixel's bucket to the window line's level, and once the window has shut the bucket refills from the store to its cut-off until the preset rises. The step that the store loses at count n is, in mV with vwl and CUT_V in volts,

    s(n, vwl) = 1000 STEP_GAIN (CUT_V - vwl) (1 - STEP_DRIFT n)

with vwl taken when the photon arrives, and the share of that step is

    g(t) = 1 / ((1 + exp(-(t - t_open - GATE_OPEN_NS) / GATE_OPEN_TAU_NS)) (1 + exp((t - t_close - GATE_CLOSE_NS) / GATE_CLOSE_TAU_NS)))

where t_open and t_close are the 50% edges of the line's window nearest the photon. The share is known when the window has shut, and the store falls by s(n, vwl) g(t) at the next rise of the preset, which is the clock's rise in operation. A window that shuts while the preset is high gives nothing, because the preset then refills the bucket from vq. With the clock stopped low, a window's charge lands at the next rise of the preset or at the pixel's next count, whichever comes first. The transistor column's refill goes on drawing on the store while the clock is stopped low, which the model does not follow, so the clock must run, or rest high, while the pixels hold counts.

The bucket empties once a window, so a second photon in the same window adds only the part of its share above the first one's. A photon while the line is shut waits a few nanoseconds for a following window before it takes the nearer one. A share under 0.5% is dropped and does not advance n. Reset holds the store at vrst and drops a charge still waiting for its refill, and its release leaves vrst - RELEASE_MV with n back at 0. Both followers give FOLLOWER_GAIN v - FOLLOWER_SHIFT_V.

The read noise is a Gaussian draw of NOISE_MV rms at the follower gate, redrawn at each change of select and each rise of `compare`. It comes from `$dist_normal` with the seed `NOISE_SEED`, a parameter of `ingate`, so a run repeats exactly. The comparator decides 0.2 ns after the rise of `compare`, once the sink has drawn its new noise.

## Parameters

| Parameter | Unit | Meaning |
|---|---|---|
| STEP_GAIN | mV/mV | step for each millivolt of vwl below the cut-off, the bucket's share of the store's capacitance |
| CUT_V | V | cut-off level of the bucket's refill, where the step would vanish |
| STEP_DRIFT | 1/count | fall of the step with each count |
| GATE_OPEN_NS, GATE_OPEN_TAU_NS | ns | opening edge of the gate profile after the line's 50% fall, and its width |
| GATE_CLOSE_NS, GATE_CLOSE_TAU_NS | ns | closing edge of the gate profile after the line's 50% rise, and its width |
| WINDOW_OPEN_DELAY_NS, WINDOW_CLOSE_DELAY_NS | ns | delay from `window`'s 50% edges to the line's |
| LEVEL_GAIN, LEVEL_SHIFT_V | 1, V | settled vwl against the tap |
| LEVEL_TAU_US | us | time constant of vwl |
| LEVEL_LIFT_MV | mV | lift of vwl by one count |
| DROOP_MV_PER_US | mV/us | fall of a held store, negative where it rises |
| RELEASE_MV, REFERENCE_RELEASE_MV | mV | drop of a store and of the replica at the release of reset |
| FOLLOWER_GAIN, FOLLOWER_SHIFT_V | 1, V | both followers |
| NOISE_MV | mV rms | read noise at the follower gate |
| OFFSET_MV | mV | comparator offset, referred to the follower gates |

Every fitted number is a `parameter real` of the package `ingate_model_parameters`, whose body is `` `include "ingate_model_values.svh" ``. The values file is found only through `-I`, so that the model fit can write its own copy for each corner. `model/values/ingate_model_values.svh` holds the typical values, the model bench's fit at tt, and compiling without a values file on the include path fails. The package must be compiled before the other model files:

    iverilog -g2012 -I model/values -s TOP -o run.vvp model/ingate_model_parameters.sv \
      model/column_sink.sv model/comparator.sv model/ingate.sv model/level_buffer.sv \
      model/pixel.sv model/reference_follower.sv model/trim_string.sv model/window_driver.sv YOUR_BENCH.sv

A testbench can change two variables by hierarchical reference, before the run or while the column is in reset:

| Variable | Default | Use |
|---|---|---|
| `pixelN.step_scale` | 1.0 | multiplies pixel N's step, for mismatch samples |
| `comparator.offset_mv` | OFFSET_MV | the comparator's offset, referred to the follower gates |

## Fit

`benches/model.py` fits every parameter at each corner from one transient run of the column, with the clock and the windows running throughout, and one `.noise` run. It reads every step from 20 ns into its window's clock period to 5 ns after the next clock rise, once the refill has ended. The fit part of the run has:

- one pixel counting in four windows at each of the codes 4, 12, 20 and 28, for STEP_GAIN and CUT_V,
- vwl read before each of those windows and through the settling after each code change, for LEVEL_GAIN, LEVEL_SHIFT_V and LEVEL_TAU_US,
- a staircase of 12 counts in one pixel at code 12, for STEP_DRIFT,
- photons stepped across both edges of the window in two pixels, and the line's edges in the period before the first photon, for the gate profile and the window delays,
- two windows in which pixels 0 to 6 count together, as in the trim, for LEVEL_LIFT_MV,
- pixel 7 dark, read 2 us after the release of reset and again 16 us later, for RELEASE_MV and DROOP_MV_PER_US, and the replica read with it, for REFERENCE_RELEASE_MV.

The `.noise` run and its operating point give NOISE_MV, FOLLOWER_GAIN and FOLLOWER_SHIFT_V. The fit runs no comparator, so OFFSET_MV is 0.

The dark hold lasts 16 us, not the readout's 100 us, because a 100 us hold with the windows running costs over 10 CPU-minutes a corner. Over the readout's 100 us the model extrapolates the hold's rate, which overstates the change: at tt the rate of a 20 us hold put 1.31 mV on a 100 us hold, where a run with a 100 us hold gave 0.29 mV (`doc/notes/model-dark-hold.md`).

The bench reads vtrim_hi and vtrim_lo from `benches/parts/rig.spice` for the taps of its level fit, and `benches/logic.py` and `scripts/production_trim.py` pass the same levels to their testbenches, so LEVEL_GAIN and LEVEL_SHIFT_V hold for the rig's string.

The check part of the same run then resets every pixel and counts in eight windows with all eight pixels lit, as the trim does, at codes 24, 16 and 8. The bench runs the whole stimulus on the model with the fitted values, and prints the largest difference of the mean step between the model and the transistors as step_error_pct.

## Controller bench

`rtl/tb/logic_bench.sv` runs the controller (`rtl/controller.sv`) on the model. `python3 benches/logic.py` compiles and runs it and the controller's reset test (`rtl/tb/reset_test.sv`), and prints the sum of their failures as `failures = N`. Sign-off runs it as the bench `logic` for the row logic_bench. The script exits non-zero when Icarus is missing, a bench does not compile, a run crashes, or a log lacks exactly one well-formed failures line.

The bench runs clk at 20 MHz with a 1.5 ns window from each falling edge, and fires the laser at mid-window in every window while `expose` is high. It covers:

- power-up and a trim with start and load pulsed in a count phase, a compare and a settle, then four readout frames with start and load pulsed twice,
- rst_n pulled low after the second trial of a trim, then a full trim,
- trims with the trim pixel's step scaled by 0.8, 1.15, 0.55, 2.0 and 3.0, which end inside the range, on code 31 and on code 0,
- a load of code 23 with every step scaled to 20 mV at that code, then three readout frames.

Every trial must count exactly eight exposed windows between the trim pixel's reset and its compare, with that pixel not selected while exposed and selected at the compare. The trim must end within 4000 clocks after five or six trials. The bench computes the mean of a trial's eight steps at mid-window from the model's equations for every code. It accepts the code nearest 20 mV, and any code within half a code step of 20 mV once the allowance for the comparator's offset, the release mismatch and three sigma of read noise, shared over eight photons, is added. After a load no trial may run.

In the readout the bench holds every clock, from the rise of `trim_done`, to its own slot pattern: pixel p is selected from the first clock of its slot to its reset sample (clocks 0 to 82 of 250), the sample marks fall on clocks 40 and 82, and the pixel is reset between them. Each window carries one photon for a random pixel at a random time in the clock period, from a fixed seed. The bench reads col and ref_out 20 ns after each mark, when the counts of the window before have reached the stores, and forms each count as 8 (col_reset - col_signal) / (col_reset - ref_out) from a pixel's reset sample and its next signal sample. The count must lie within half a count of the photons sent in between, each taken at its share g(t) of a step and not counted while the bench expects the pixel to be selected. Every pixel must have a scored read in every frame after the first.
