# ingate

ingate is a hard macro for a disposable fluorescence assay chip: one column of eight time-gated SPAD photon counters in SKY130. Each pixel turns an avalanche that falls inside a 1.5 ns window into a drop of 20 mV on an in-pixel storage node, so the count is held as charge. The drop is the charge of a small bucket capacitor between the window's low level and a replica-set cut-off, and a 5-bit trim of the window's low level sets it at every corner. The column runs from 1.7 to 1.9 V over 0 to 70 C, gates at 20 MHz and reads every pixel 10,000 times a second.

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
| level_buffer | `xschem/level_buffer.sch` | PMOS-input five-transistor OTA follower, 45 pF MIM capacitor on vwl |
| window_driver | `xschem/window_driver.sch` | enable gate and the inverter from vdd to vwl |
| ingate | `spice/ingate.spice` | the column of two extracted quads, the transfer level, the preset gate, kit buffers on the controller's outputs, the reference line's load matched to the extracted column line |
| controller | `rtl/controller.sv`, `flow/` | trim, load and readout sequencer with kit clock gates and input synchronisers, run in ngspice through d_cosim and Verilator, and placed and routed by the OpenROAD flow |
| model | `model/` | real-number SystemVerilog model of the column, one module a block, fitted at each corner by `benches/model.py` |

`doc/datasheet.md` describes the ports, the trim as a tester runs it with the spread over parts, the readout, the model, the controller, the results and the area. `doc/design_review.rst` lists the review cases and what covers each. `doc/notes/` holds the design failures met on the way.

## Results

Figures from the clean-clone CI run of commit d2d9d2b on 2026-12-20 (`bash .ci/run` with an empty HOME and shared/ beside it), at the corners tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, high R and C) and ff_hot (1.9 V, 70 C, low R and C). Both pixel quads and the sink pair are simulated from their extracted layouts (Magic, capacitance only); the reference follower, comparator, bias, trim string, level buffer and window driver are schematics. signoff's own table says "on the schematic" for every analog row, because some blocks of the column stay schematic. Mismatch rows use 30 fixed-seed samples at tt. The trimmed code and the split of the supply current are printed by the column and operation benches of the same run. The run ended SIGNOFF PASS for ingate, pixel_quad and column_sink, and every planted fault was caught.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_step, mean of eight steps after trim | 19 to 21 mV | 20.39 | 20.11 | 20.37 |
| trimmed code | none (0 to 31) | 15 | 18 | 10 |
| function, count errors over eight pixels | 0 | 0 | 0 | 0 |
| step_flatness, 16 steps after 100 us holds | at most 10% | 1.40 | 1.51 | 2.97 |
| gate_mid, mid-window photon | at least 90% | 100.05 | 99.32 | 100.01 |
| gate_late, photon 1 ns after the window | at most 5% | 1.30 | 1.99 | 0.74 |
| step_sigma, mean over 30 samples | at most 6% | 3.33 | | |
| offset_sigma, 30 samples (mean 0.97 mV) | at most 4 mV | 2.67 | | |
| noise, .noise plus reset kT/C (estimate) | at most 1 mV | 0.41 | 0.40 | 0.43 |
| supply_current, with the routed controller | at most 12 uA | 11.92 (8.64 analog, 3.28 controller) | | |
| function_tt, reads after power-up and trim | 0 | 0 | | |
| buffer_phase_margin | at least 60 deg | 89.6 | 89.8 | 89.4 |
| model_agreement, model against transistors at codes 8, 16 and 24 | at most 5% | 2.68 | 1.79 | 2.32 |
| logic_bench, failures of the controller's benches on the model | 0 | 0 | | |
| flow_setup_slack, routed controller, slow and fast with 5% derate | at least 0 ns | 7.18 | | |
| flow_hold_slack, the same | at least 0 ns | 0.091 | | |
| flow_violations, routing and antenna | 0 | 0 | | |
| stretch: gate_mid_1ns (1.0 ns window) | at least 95% | 90.3 (missed) | 77.1 (missed) | 95.5 |
| stretch: step_flatness_24 | at most 10% | 2.04 | 2.34 | 9.79 |
| project: gate_line_rise, the window line's closing edge | at most 150 ps | 80 | 99 | 68 |
| project: vwl settled before the photons (gate, mismatch, flatness) | at most 0.25 mV | 0.07 / 0.11 / 0.06 | 0.07 / - / 0.10 | 0.04 / - / 0.05 |
| pixel_quad: quad_step_match, four extracted pixels | at most 2% | 0.004 | 0.000 | 0.000 |
| column_sink: sink_match, two extracted sinks | at most 1% | below 1e-10 | below 1e-10 | below 1e-10 |

The decks with a fixed code use code 17, which gives 21.0 mV at tt, 18.2 mV at ss_cold and 24.0 mV at ff_hot. The logic and flow rows are commands that no analog corner bears on, so signoff prints them at tt. The two stretch rows gate nothing. The planted faults were caught by the rows they aim at: driver_pullup_narrow by gate_line_rise (621 to 1040 ps), string_pins_swapped by model_agreement (5.44 to 10.52%) and pixel_advance_early by logic_bench (88 failures). The open items are listed in `signoff/pending`, each with its reason.

The CI run took 2372 s of wall time and 144.9 CPU-minutes on 8 cores, against the budget of 200. Earlier runs of the same sign-off varied by about 20% from run to run with the machine. No bench run came near 30 minutes, and every bench's time limit is at least twice its longest run. The CPU of each bench in that run, summed over its runs, is:

| Bench | Runs | CPU (min) | Longest run (min) |
|---|---|---|---|
| column | 3 | 34.7 | 11.9 |
| mismatch | 30 | 26.6 | 1.1 |
| operation, with its own controller flow | 1 | 19.7 | 19.7 |
| model | 3 | 15.6 | 5.7 |
| offset | 30 | 14.4 | 0.5 |
| flatness | 3 | 9.8 | 3.4 |
| gate | 3 | 2.7 | 0.9 |
| flow | 1 | 2.4 | 2.4 |
| planted faults: the model bench, the gate bench and the logic bench again | 7 | 14.9 | 4.3 |
| logic, noise, stability, and the pixel_quad and column_sink configurations | | under 2 | |

The figures are the spans of each run's folder in that CI run, with eight runs sharing the cores, so they run high against a run on an idle core. The rest of the CPU time went to building, pytest and signoff's own checks.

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
| `make production-trim` | the trim on the model over the 30 mismatch samples at tt, with the spread of the trimmed code and of the step after trim |
