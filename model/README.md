# Column model

The column model is a real-number SystemVerilog description of the ingate column for Icarus Verilog 13 (`iverilog -g2012`). Its top module, `ingate`, has the ports of the transistor column in `spice/ingate.spice` under the same names, with the analog ports as `real` and the controller's lines as `logic`. Each block of the column is one module, instantiated under the name it has in the block list below.

## Blocks

| Instance | Module | Behaviour |
|---|---|---|
| `string` | `trim_string` | tap = vtrim_hi - (vtrim_hi - vtrim_lo) k / 32, for the code k from 0 to 31 |
| `buffer` | `level_buffer` | vwl moves toward LEVEL_SHIFT_V + LEVEL_GAIN tap with the time constant LEVEL_TAU_US, and each counted photon lifts it by LEVEL_LIFT_MV times its share |
| `driver` | `window_driver` | the line goes to vwl WINDOW_OPEN_DELAY_NS after `window` rises with `win_en` high, and to vdd WINDOW_CLOSE_DELAY_NS after it falls |
| `pixel0` to `pixel7` | `pixel` | each avalanche lowers the store by s(n, vwl) g(t), as below, and the store droops by DROOP_MV_PER_US |
| `reference` | `reference_follower` | `rst_ref` holds the replica at vref, and its release leaves vref - REFERENCE_RELEASE_MV |
| `sink` | `column_sink` | col is the selected pixel's follower plus read noise, and 0 V with no pixel selected |
| `comparator` | `comparator` | on the rise of `compare`, decision = col - ref_out + FOLLOWER_GAIN offset > 0 |

A pixel counts an avalanche when its anode crosses 0.75 V upward, unless it is selected or in reset. The step at count n and window level vwl is

    s(n, vwl) = STEP_MV (1 + STEP_PER_V (STEP_LEVEL_V - vwl)) (1 - STEP_DRIFT n)

with vwl taken when the photon arrives, and the share of that step is

    g(t) = 1 / ((1 + exp(-(t - t_open - GATE_OPEN_NS) / GATE_OPEN_TAU_NS)) (1 + exp((t - t_close - GATE_CLOSE_NS) / GATE_CLOSE_TAU_NS)))

where t_open and t_close are the 50% edges of the line's window nearest the photon. The charge is applied when the window has closed, because only then is t_close known. A photon while the line is shut waits a few nanoseconds for a following window before it takes the nearer one. A share under 0.5% is dropped and does not advance n. Reset holds the store at vrst, and its release leaves vrst - RELEASE_MV with n back at 0. Both followers give FOLLOWER_GAIN v - FOLLOWER_SHIFT_V.

The read noise is a Gaussian draw of NOISE_MV rms at the follower gate, redrawn at each change of select and each rise of `compare`. It comes from `$dist_normal` with the seed `NOISE_SEED`, a parameter of `ingate`, so a run repeats exactly. The comparator decides 0.2 ns after the rise of `compare`, once the sink has drawn its new noise.

## Parameters

Every fitted number is a `parameter real` of the package `ingate_model_parameters`, whose body is `` `include "ingate_model_values.svh" ``. The values file is found only through `-I`, so that the model fit can write its own copy for each corner. `model/values/ingate_model_values.svh` holds the typical values, the model bench's fit at tt, and compiling without a values file on the include path fails. The package must be compiled before the other model files:

    iverilog -g2012 -I model/values -s TOP -o run.vvp model/ingate_model_parameters.sv \
      model/column_sink.sv model/comparator.sv model/ingate.sv model/level_buffer.sv \
      model/pixel.sv model/reference_follower.sv model/trim_string.sv model/window_driver.sv YOUR_BENCH.sv

A testbench can change two variables by hierarchical reference, before the run or while the column is in reset:

| Variable | Default | Use |
|---|---|---|
| `pixelN.step_scale` | 1.0 | multiplies pixel N's step, for mismatch samples |
| `comparator.offset_mv` | OFFSET_MV | the comparator's offset, referred to the follower gates |

## Controller bench

`rtl/tb/logic_bench.sv` runs the controller (`rtl/controller.sv`) on the model. `python3 benches/logic.py` compiles and runs it and the controller's reset test (`rtl/tb/reset_test.sv`), and prints the sum of their failures as `failures = N`. Sign-off runs it as the bench `logic` for the row logic_bench. The script exits non-zero when Icarus is missing, a bench does not compile, a run crashes, or a log lacks exactly one well-formed failures line.

The bench runs clk at 20 MHz with a 1.5 ns window from each falling edge, and fires the laser at mid-window in every window while `expose` is high. It covers:

- power-up and a trim with start and load pulsed in a count phase, a compare and a settle, then four readout frames with start and load pulsed twice,
- rst_n pulled low after the second trial of a trim, then a full trim,
- trims with the trim pixel's step scaled by 0.8, 1.3, 0.55, 2.0 and 3.0, which end inside the range, on code 31 and on code 0,
- a load of code 23 with every step scaled to 20 mV at that code, then three readout frames.

Every trial must count exactly eight exposed windows between the trim pixel's reset and its compare, with that pixel not selected while exposed and selected at the compare. The trim must end within 4000 clocks after five or six trials. The bench computes the mean of a trial's eight steps at mid-window from the model's equations for every code. It accepts the code nearest 20 mV, and any code within half a code step of 20 mV once the allowance for the comparator's offset, the release mismatch and three sigma of read noise, shared over eight photons, is added. After a load no trial may run.

In the readout the bench holds every clock, from the rise of `trim_done`, to its own slot pattern: pixel p is selected from the first clock of its slot to its reset sample (clocks 0 to 82 of 250), the sample marks fall on clocks 40 and 82, and the pixel is reset between them. Each window carries one photon for a random pixel at a random time in the clock period, from a fixed seed. The bench reads col and ref_out 20 ns after each mark and forms each count as 8 (col_reset - col_signal) / (col_reset - ref_out) from a pixel's reset sample and its next signal sample. The count must lie within half a count of the photons sent in between, each taken at its share g(t) of a step and not counted while the bench expects the pixel to be selected. Every pixel must have a scored read in every frame after the first.
