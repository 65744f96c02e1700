# ingate

ingate is a hard macro for a disposable fluorescence assay chip: one column of eight time-gated SPAD photon counters in SKY130. Each pixel turns an avalanche that falls inside a 1.5 ns window into a drop of 20 mV on an in-pixel storage node, so the count is held as charge. The drop is the charge of a small bucket capacitor between the window's low level and a replica-set cut-off, and a 5-bit trim of the window's low level, run at a corner's own supply and temperature, sets it there. The column runs from 1.7 to 1.9 V over 0 to 70 C, gates at 20 MHz and reads every pixel 10,000 times a second.

```
 SPAD x8 --anode--> pixel x8 (NMOS only, two pixel_quad) --col--> comparator --> controller
                      ^ win      ^ rst, sel   ^ preset, transfer   ^ ref_out      (SystemVerilog)
 window --> window_driver <-- vwl <-- level_buffer <-- trim_string <-- code[4:0]
 vtransfer --> transfer_level (replica of the transfer device) --transfer
 clk, win_en --> preset gate --preset
 vref --> reference_follower (replica switch, store and column line) --ref_out
 ibias --> bias --> column_sink (column and reference), level_buffer tail
```

| Block | Source | Contents |
|---|---|---|
| pixel | `xschem/pixel.sch` | quench M1, high-pass MC2 (in its own p-well) and M3 with the delayed drive of M9 and MC10, keepers M11 and M12, gate switch M5, bucket C16, bucket gate M14, transfer M13, fill capacitor MC17, preset M15, store MC6, native reset M4, LVT follower M7, select M8 |
| transfer_level | `xschem/transfer_level.sch` | PMOS source from the bias, diode-connected replica of the transfer device on vtransfer, decoupling |
| pixel_quad | `spice/pixel_quad.spice`, `layout/pixel_quad.tcl` | four pixels on one column line, drawn at a 25 um pitch beside the column lines, MC2 in a deep n-well pocket, the bucket a MIM capacitor |
| column_sink | `xschem/column_sink.sch`, `layout/column_sink.tcl` | matched long-channel sinks for the column and the reference, drawn as A B B A fingers between dummies |
| reference_follower | `xschem/reference_follower.sch` | replica native switch, store and follower, replica column line |
| comparator | `xschem/comparator.sch` | PMOS-input StrongARM with an output latch |
| bias | `xschem/bias.sch` | diode for ibias, mirror to the OTA tail |
| trim_string | `xschem/trim_string.sch` | 32 res_high_po segments, 5-level switch tree |
| level_buffer | `xschem/level_buffer.sch` | PMOS-input five-transistor OTA follower with a 1:7 output mirror that sinks the window line's charge, 45 pF MIM capacitor on vwl |
| window_driver | `xschem/window_driver.sch` | enable gate and the inverter from vdd to vwl |
| ingate | `spice/ingate.spice` | the column of two extracted quads, the transfer level, the preset gate, kit buffers on the controller's outputs, the reference line's load matched to the extracted column line |
| controller | `rtl/controller.sv`, `flow/` | trim, load and readout sequencer with kit clock gates and input synchronisers, run in ngspice through d_cosim and Verilator, and placed and routed by the OpenROAD flow |
| model | `model/` | real-number SystemVerilog model of the column, one module a block, fitted at each corner by `benches/model.py` |

`doc/datasheet.md` describes the ports, the trim as a tester runs it with the spread over parts, the readout, the model, the controller, the results and the area. `doc/design_review.rst` lists the review cases and what covers each. `doc/notes/` holds the design failures met on the way.

## Results

Figures from the clean-clone CI run of commit 6ced3a5 on 2026-12-26 (`bash .ci/run` with an empty HOME and shared/ beside it), at the corners tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, high R and C) and ff_hot (1.9 V, 70 C, low R and C). Both pixel quads and the sink pair are simulated from their extracted layouts (Magic, capacitance only); the transfer level, reference follower, comparator, bias, trim string, level buffer and window driver are schematics. signoff's own table says "on the schematic" for every analog row, because some blocks of the column stay schematic. Mismatch rows use 30 fixed-seed samples at tt. The spec table ended OPEN with 25 of 28 items passed, the three failures all listed in `signoff/pending`. The held-code rows come from `make held-code` on commits 15e3b5a and 6934063 (the early rows), outside CI.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_step, mean of eight steps after a trim at the corner's own supply and temperature | 19 to 21 mV | 19.77 | 19.73 | 19.90 |
| trimmed code | none (0 to 31) | 11 | 3 | 22 |
| function, count errors over eight pixels, read in 40 us frames | 0 | 0 | 0 | 0 |
| step_flatness, 16 steps after 100 us holds | at most 10% | 0.19 | 0.46 | 1.25 |
| gate_mid, mid-window photon | at least 90% | 97.63 | 99.16 | 97.87 |
| gate_late, photon 1 ns after the window | at most 5% | 0.017 | 0.025 | 0.010 |
| step_sigma, mean over 30 samples | at most 6% | 3.28 | | |
| offset_sigma, 30 samples (mean +0.15 mV) | at most 4 mV | 2.95 | | |
| noise, .noise plus reset kT/C (estimate) | at most 1 mV | 0.30 | 0.29 | 0.33 |
| supply_current, with the routed controller | at most 12 uA | 17.06 (13.81 analog, 3.25 controller; open) | | |
| function_tt, reads over a frame after power-up and trim, 1 Mcount/s from 6 us before the frame through its first two slots | 0 | 0 | | |
| buffer_phase_margin | at least 60 deg | 84.1 | 85.1 | 82.8 |
| model_agreement, model against transistors at codes 8, 16 and 24 | at most 5% | 1.12 | 2.28 | 1.02 |
| logic_bench, failures of the controller's benches on the model | 0 | 0 | | |
| flow_setup_slack, routed controller, slow and fast with 5% derate | at least 0 ns | 7.18 | | |
| flow_hold_slack, the same | at least 0 ns | 0.091 | | |
| flow_violations, routing and antenna | 0 | 0 | | |
| stretch: gate_mid_1ns (1.0 ns window) | at least 95% | 96.3 | 73.2 (missed) | 99.7 |
| stretch: step_flatness_24 | at most 10% | 1.25 | 2.74 | 1.54 |
| project: qs_validity, NQS on the pulse path | at most 10% | 2.53 | 1.09 | 0.34 |
| project: fixed_code_hold, 0 to 70 C and 1.7 to 1.9 V at one code, one at a time | at most 10% | 4.98 | 7.04 | 6.70 |
| project: spad_spread, SPAD variants | at most 10% | 2.58 | 3.78 | 1.64 |
| project: photon_spacing, 50 ns, 10 us and 15 us | at most 5% | 0.20 | 0.004 | 0.31 |
| project: dark_after_lit, over 15 us scaled to 100 us, in counts | under 0.05 | 0.002 | 0.001 | 0.022 |
| project: dark_hold, over 15 us with the windows running, scaled to 100 us | at most 1 mV | 0.11 | 0.17 | 0.33 |
| project: eight_against_one | at most 1% | 0.39 | 0.30 | 0.20 |
| project: supply_budget, with the routed controller | at most 11.5 uA | 17.06 (open) | | |
| project: gate_line_rise, the window line's closing edge | at most 150 ps | 144 | 183 (open) | 116 |
| project: vwl settled before the photons (gate, mismatch, flatness) | at most 0.25 mV | 0.033 / 0.154 / 0.049 | 0.089 / - / 0.092 | 0.009 / - / 0.028 |
| held_code: held_code_step, a lone pixel at the code trimmed at 27 C and 1.8 V, worst of the four crossings of 1.7 and 1.9 V with 0 and 70 C | 19 to 21 mV | 18.75 (code 11, open) | 22.14 (ss, code 7, open) | 18.45 (ff, code 17, open) |
| held_code: held_code_right_after, the same at ff, 1.9 V, 0 C, read as the readout reads | 19 to 21 mV | | | 19.06 (ff, code 17) |
| held_code: trim_crossing_step, a lone pixel read with select off after a trim at ss, 1.9 V, 0 C | 19 to 21 mV | | 20.21 (code 8) | |
| held_code: lone_early_step, a lone pixel from the first window after its deselection, at the corner's own trim; ss, 1.9 V, 0 C in brackets | 19 to 21 mV | 20.12 (code 11) | 20.13 (code 3; 20.34, code 8) | 20.07 (code 22) |
| held_code: lone_late_step, the same from 35 us after its deselection | 19 to 21 mV | 20.45 (code 11) | 20.51 (code 3; 20.70, code 8) | 20.42 (code 22) |
| crossings: trim_range_code3, at ff, 1.9 V, 70 C, high R and C / ss, 1.7 V, 0 C, low R and C | at most 20 mV | 19.94 / 14.97 | | |
| crossings: trim_range_code28, the same | at least 20 mV | 29.66 / 23.22 | | |
| column_sink: sink_match, two extracted sinks | at most 1% | below 1e-10 | below 1e-10 | below 1e-10 |

The trim_step row trims at each corner's own supply and temperature and lights every pixel, whose charge lifts vwl, so a pixel that counts alone steps more, and more again late in the frame, as the lone_early_step and lone_late_step rows give. A code trimmed once at 27 C and 1.8 V and stored, as the production trim does, leaves 19 to 21 mV at 0 C and 1.7 V and at 70 C and 1.9 V at every process (the held_code_step row), which fails the specification's trim_step row there. The held code's rows are in `benches/held_code.toml`, outside CI, because its thirteen controller trims cost over two hours of CPU. The decks with a fixed code use code 16 or 17. The logic and flow rows are commands that no analog corner bears on, so signoff prints them at tt. The stretch rows gate nothing. The open items are listed in `signoff/pending`, each with its reason.

The column bench runs the controller with slots of 100 clocks (its parameter SLOT_CLOCKS, 250 in the product), so that a frame lasts 40 us, and its step after trim reads about 1.4% lower at tt than with the product's 100 us frame (20.50 mV in the CI run of e4a0188). The operation bench keeps the product's frame, and the flatness bench holds each step for the full 100 us. The spacing bench scales its stores' change over 15 us to the 100 us between reads. `doc/notes/bench-signoff-time.md` gives every bench's simulated time.

The CI run of 6ced3a5 took 2551 s of wall time and 162.4 CPU-minutes on 8 cores, with eight runs at once: inside the budget of 200 CPU-minutes, above the aim of 150. It ended SIGNOFF PASS for column_sink, crossings and pixel_quad and SIGNOFF OPEN for ingate, whose failures in spec and faults are all on the pending list. On this machine the column bench took 11 to 13 minutes a corner and the operation bench 21 minutes, inside the 30 minutes that a bench run may take. No run has been made on a 2-core machine. A second clean-clone run, of e96ef3f, which changes only documents, gave the same figures in 2956 s and 195.2 CPU-minutes on the same machine with nothing else running, with the column bench at 14 to 16 minutes a corner and the operation bench at 25, so the cost of one run varies by a fifth and the budget's margin is small. The CI run of 05d86f4 took 4332 s and 325.2 CPU-minutes with nearly the same benches, on another machine of this kind.

## Set-up and use

You need the tools of this machine's image: ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus Verilog, Yosys, OpenSTA and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and Python 3.11. The project also needs `signoff`, the sign-off command installed on this machine. Only its last line `SIGNOFF PASS` means that the column is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Run the column at the typical corner, which powers up, trims and reads eight pixels, and prints the trim code and the step:

    make column

Run the tests and the whole sign-off, as CI does:

    make test

Both build the netlists of the leaf cells, the drawn layouts (`make layout`, which runs the Magic scripts in `layout/`) and the controller's co-simulation library first. These runs are kept out of CI and recorded when they are made:

| Target | What it records |
|---|---|
| `make code-sweep` | the step for a range of codes at every corner |
| `make swing` | the step at code 17 for an anode swing 50 mV below and above 1.5 V, at every corner |
| `make crossed-corners` | the gate, stability, noise and offset benches at the crossings of process, supply, temperature and passives, and the step at five codes across the trim range |
| `make flatness-running` | the flatness bench at ff_hot with the windows running through the holds |
| `make held-code` | the controller's trim at 27 C and 1.8 V for each process and a lone pixel's step at that code at the four crossings of 1.7 and 1.9 V with 0 and 70 C (held_code_step), the same at ff, 1.9 V, 0 C read as the readout reads (held_code_right_after), the trim at ss, 1.9 V, 0 C with a lone pixel's step after it (trim_crossing_step), and the trim at each corner with a lone pixel's step from the first window and from 35 us after its deselection (lone_early_step, lone_late_step), from `benches/held_code.toml` |
| `make production-trim` | the trim on the model over the 30 mismatch samples at tt, with the spread of the trimmed code and of the step after trim |
