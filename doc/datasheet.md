# ingate datasheet

ingate is one column of eight time-gated SPAD photon counters. Each pixel lowers its storage node by one step of 20 mV for every avalanche that falls inside the 1.5 ns window. The step is the charge of a small bucket capacitor between the window's low level vwl and a cut-off level that a replica sets, so it belongs to the pixel and not to the SPAD or to a transistor's channel. A 5-bit trim string and a follower buffer produce vwl, and a trim run at a corner's own supply and temperature makes the step 20 mV there. The pixel is NMOS-only with one native device, the reset switch.

## Pixel

An avalanche lifts the anode by about 1.5 V in about 100 ps. MC2 (24/0.5 um in four fingers) couples the edge onto node2. MC2 sits in its own p-well, inside a deep n-well at vdd, with its body on node2, so its channel forms without a body effect and node2 rises to about 1 V. M9 and MC10 delay the anode onto the gate of M3, which pulls node2 back to ground after about 0.5 ns. While the window is open the window line sits at vwl, and the pulse turns M5 (LVT 4/0.35 um) fully on, which empties the bucket (C16, a 1.9 x 1.9 um MIM capacitor) to vwl. The bucket gate M14 has its gate on the window line, so it isolates the bucket while the window is open. When the window shuts, M14 turns on and the transfer device M13 refills the bucket and its fill node from the store, until they reach the cut-off, the transfer level less M13's own gate drive. The refill runs until the clock's next rise, when the preset M15 parks fill and bucket at vq, well above the cut-off, so nothing is drawn from the store until the next photon. A photon outside the window does nothing, because the keeper M11 holds node2 at ground while the window line is at vdd, and the select keeper M12 holds it at ground while the pixel is selected.

Each count thus takes the bucket's charge between vwl and the cut-off from the store, about 3.5 fC. A lower vwl gives a larger step, as the trim expects. The cut-off comes from the transfer level, which the column makes with a diode-connected replica of 20 transfer fingers, each run at about the current that ends a refill, on top of the bench level vtransfer. The replica's threshold and its drift of about -1 mV/K cancel in the pixel. The refill's length is set by the clock, not by the SPAD, so photons that come 50 ns or 15 us apart give the same step.

The store (MC6, 4 x 4 um, and M7's gate) is reset through the native M4 to vrst. M7 and M8 put it on the column line. M7's gate is part of the store, so the store moves when the pixel is selected. Reset and read are both done with the pixel selected, so the shift cancels. While the pixel is not selected, M7's source floats, and M8 is 1 um long so that it leaks little at 70 C (`doc/notes/pixel-follower-leak.md`).

| Device | Kind | W / L (um) | Nets (d g s) | Role |
|---|---|---|---|---|
| M1 | LVT | 0.42 / 1 | anode vq vss | quench |
| MC2 | LVT, own p-well | 24 / 0.5, 4 fingers | node2 anode node2 | high-pass capacitor |
| M3 | LVT | 4 / 0.35 | node2 node3 vss | high-pass resistor, on the delayed anode |
| M9, MC10 | LVT | 0.84 / 1, 1 / 1.5 | anode vdd node3, node3 | delay |
| M11, M12 | 1.8 V | 1 / 0.15, 0.42 / 0.15 | node2 win vss, node2 sel vss | keepers |
| M5 | LVT | 4 / 0.35 | bucket node2 win | gate switch |
| C16 | MIM | 1.9 x 1.9 | bucket vss | bucket |
| M14 | 1.8 V | 0.42 / 0.15 | fill win bucket | bucket gate |
| M13 | 1.8 V | 1 / 0.5 | store transfer fill | transfer |
| MC17 | 1.8 V | 0.42 / 0.5 | fill vrst fill | fill capacitor |
| M15 | LVT | 0.42 / 0.35 | vq preset fill | preset |
| MC6 | 1.8 V | 4 / 4 | store, plates on vss | store |
| M4 | native 3.3 V | 0.42 / 0.5 | vrst rst store | reset |
| M7, M8 | LVT, 1.8 V | 4 / 3 (2 fingers), 1 / 1 | vdd store follower, follower sel col | follower and select |

The column adds the transfer level (`xschem/transfer_level.sch`: a 100 nA PMOS source from the bias block into the replica, whose source sits on vtransfer, and 1 pF of decoupling on the transfer line) and the preset line, which one kit gate drives as clk OR NOT win_en. While the windows are stopped the preset stays high and parks every bucket.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | everything |
| anode0 to anode7 | analog in | 0 to 1.5 V | SPAD anodes |
| vq | analog in | 0.9 V | quench gate and the buckets' parked level, which sets the step by about -1.2% per 10 mV |
| vrst | analog in | 1.35 V | reset level |
| vref | analog in | vrst minus 160 mV | level sampled onto the reference follower |
| vtrim_hi, vtrim_lo | analog in | 0.2 V, 0.01 V | ends of the trim string, 6.1 mV a code |
| vtransfer | analog in | 0.45 V | cut-off level of the buckets, through the replica |
| ibias | current in | 0.5 uA | column bias, into nbias |
| window | digital in | vdd swing | window pulse, 1.5 ns, 20 MHz. It must open at least 2 ns after clk's falling edge and shut at least 20 ns before clk's next rise |
| clk, rst_n, start | digital in | vdd swing | controller clock (20 MHz, high for 22.5 ns), reset, trim start. clk also drives the buckets' preset |
| load, code_in[4:0] | digital in | vdd swing | load a stored code after power-up, with no trim |
| col | analog out | 0.3 to 1.0 V | selected pixel's follower |
| ref_out | analog out | near vref minus a follower's Vgs | reference follower |
| code[4:0], trim_done, sample | digital out | vdd swing | trim result, end of trim, read marks |
| expose | digital out | vdd swing | trigger for the test laser |

The controller changes its outputs on clk's rising edge, 25 ns from the window, so no select or reset edge falls inside a window. The buckets' preset follows clk, so clk must fall at least 2 ns before the window opens, because a preset edge inside the window's opening moves the step by up to 8%. Each bucket refills from the window's close to clk's next rise, and the trim must use the same window position as operation. Keep clk running, or stopped high, whenever the pixels hold counts: while clk rests low the refill of a bucket continues and the store falls about a count in 10 us. Keep clk high for at most 45% of its period (a 50% clock moves the step by about 4%) and the window at a fixed place, because the step falls about 1.2% for each nanosecond that the window moves later. Raise start only once the supply is up, because the transfer level settles about 7 us after it. rst_n is asserted at once and released through a two-flop synchroniser, and start and load each pass two flops, so the trim begins two clocks after the rising edge that samples start. Hold start, or load, high until trim_done, because a pulse of one clock can fall in both flops' setup windows and be lost, and the controller ignores both once it has left idle. code_in is read when load leaves its synchroniser, two to three clocks after load rises, so you set code_in before load and hold it until trim_done. The window line at the pixels follows the window input by the delay below, so you place the window input that much early.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Window line delay behind the window input (ps) | 143 | 174 | 122 |
| Window line fall / rise, 10 to 90% (ps) | 62 / 144 | 75 / 183 | 50 / 116 |

The delays and edges come from the gate bench in the clean-clone CI run of commit 019bed9, with both quads extracted and the window driver's schematic. The rise at ss_cold fails the project's gate_line_rise row (at most 150 ps), which stays open.

## Readout

The windows run continuously, and vwl depends on it. After any stop of the window input the windows must run for 8.5 us (170 windows) before a count is right within 1%, and the controller never stops them once started. Every 12.5 us the controller selects the next pixel, marks its signal sample 40 clocks later, resets it with select on, marks its reset sample 40 clocks after that and deselects it. Each pixel is read every 100 us. You read the column 20 ns after each sample mark, 5 ns before the next window opens. A count is the pixel's reset sample minus its next signal sample. In column units it is

    count = 8 (col_reset - col_signal) / (col_reset - ref_out)

because ref_out carries vref, 160 mV or eight steps below the reset level, through a matched follower. A selected pixel does not count, so each pixel is blind from the first clock of its slot to its reset sample, 83 clocks of every 2000 (4.15% dead time per frame). A photon in the last window before the pixel is selected is counted and has settled 2 us later at the read. The first signal sample of each pixel after trim_done, or after a load, carries no count, because no reset sample of that pixel comes before it. The global reset at the end of the trim or the load runs without select, so that sample does not read as a count against its own slot's reset sample either, and you discard it.

A held count changes a little between its reset sample and its signal sample, and each sample carries read noise. The dark store's change over 15 us with the windows and the clock running, scaled to the 100 us between reads, comes from the spacing bench, and the read noise from the model bench's fit, both in the clean-clone CI run of commit 05d86f4 on the extracted quads.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest change of a dark, deselected store over 15 us scaled to 100 us, windows running (mV) | 0.11 | 0.17 | 0.33 |
| The same, in counts | 0.006 | 0.009 | 0.016 |
| The model's droop rate, fitted over a 16 us dark hold with the windows running (mV/us) | -0.0206 | -0.0041 | -0.0049 |
| Read noise at the follower gate, .noise plus reset kT/C, estimate (mV rms) | 0.34 | 0.33 | 0.37 |

The model's droop rate comes from a 16 us hold, because a 100 us hold with the windows running costs over 10 CPU-minutes a corner, and over 100 us it overstates the drift that the spacing bench measures. While a pixel is deselected, M7's source floats and the store creeps with it, and the next select takes most of that back (`doc/notes/model-dark-hold.md`). The read noise is an estimate from .noise, because ngspice's devices are silent in transient, and a count, the difference of two reads, carries it twice.

## Production trim

You run the trim once, on a tester, with a laser that the `expose` output triggers.

1. Power up with rst_n low, apply the bench levels and ibias, and run clk and the windows.
2. Release rst_n, raise `start` and hold it high until `trim_done`.
3. While `expose` is high, fire the laser once in every window, at mid-window, so that every pixel counts one photon a window.
4. Wait for `trim_done` (840 clocks after the edge that samples start, 42.0 us at 20 MHz, or 686 clocks when the search keeps code 31) and read `code[4:0]`. Store the code.

The controller tries each bit from the most significant one. A trial settles vwl at the trial code, resets all pixels, counts eight windows and compares pixel 0 with ref_out in a 16-clock compare, with the windows running throughout. The settles are 152, 112, 88, 72 and 64 clocks for bits 4 to 0, because each bit moves the code by half as much as the one before. vwl settles with a time constant near 0.74 us at tt (LEVEL_TAU_US of the model's fit), so these settles, chosen for a slower level buffer, leave margin. A sixth trial counts four photons at k and four at k+1 and picks the nearer code, with 64-clock settles. At every later power-up, apply the stored code on `code_in`, raise `load`, and hold both until `trim_done`. The controller settles 152 clocks, resets every pixel and starts the readout.

### Held code

A trim run at one supply and temperature sets the step there. The stored code does not hold it over the whole range: with the code that the controller trims at 27 C and 1.8 V, a pixel that counts alone steps, in mV:

| Process, held code | 0 C, 1.7 V | 0 C, 1.9 V | 70 C, 1.7 V | 70 C, 1.9 V |
|---|---|---|---|---|
| tt, 11 | 21.04 | 19.77 | 20.27 | 18.75 |
| ss, 7 | 22.14 | 19.69 | 20.40 | 18.87 |
| ff, 17 | 21.07 | 18.82 | 20.21 | 18.45 |

The step thus leaves 19 to 21 mV at 0 C and 1.7 V and at 70 C and 1.9 V at every process, and at 0 C and 1.9 V at ff, which fails the specification's trim_step row there (the held_code_step row, open in `signoff/pending`). Read as the readout reads it, with select on before the deselection and after the reselection, and counted from the first window after the deselection, the ff code 17 steps 19.06 mV at 0 C and 1.9 V (the held_code_right_after row). The figures come from `make held-code` on commit 15e3b5a (a pixel reset with select on and counting eight photons alone at mid-window, the mean of its eight steps at the storage node).

### Spread over parts

The trim was run on the real-number model over the 30 fixed-seed mismatch samples at tt (`make production-trim`). Each sample's eight pixels take their steps from that sample's transistor run of the mismatch bench (one photon a pixel at code 17, all eight lit in one window), as a scale on the model's step, and its comparator takes the offset of the same sample of the offset bench. The synthesisable controller then trims the model column exactly as on a tester, and the step after trim is each pixel's mean of its first eight steps at the trimmed code's settled vwl, for a photon at mid-window.

| Figure | Value |
|---|---|
| Trimmed code, mean and sigma | 15.2, 1.46 codes |
| Trimmed code, range | 12 to 18 |
| Step after trim, mean of 240 pixels | 19.66 mV |
| Step after trim, sigma | 0.93 mV (4.75%) |
| Step after trim, range | 16.84 to 22.23 mV |
| Pixel 0, the trim's pixel, mean and sigma | 19.85 mV, 1.93% |

![Trimmed code over the mismatch samples](plots/trimmed_codes.png)

These figures are of the plateau pixel, and the production trim has not been rerun on the third pixel's drawn quads. The code spread comes from pixel 0's step mismatch and the comparator's offset. The step spread after trim is mostly the pixel-to-pixel mismatch of the step (3.3%, the step_sigma row), which the trim of a single pixel does not remove. The figures come from `make production-trim` on the design of commit cac329d, which runs the mismatch and offset benches at tt, the model bench at tt for the fit, and then `scripts/production_trim.py`. `scripts/plots.py --trim build/production_trim/samples.txt` makes the histogram.

## Results

The results table in the README gives every row of the specification at each corner, with both quads and the sink pair extracted. The trim lands on code 11 at tt, 3 at ss_cold and 22 at ff_hot, inside codes 3 to 28 but with no margin left at ss_cold (see "Crossed corners" for the range at the crossings).

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Step after trim, mean of eight (mV) | 19.77 | 19.73 | 19.90 |
| Trimmed code | 11 | 3 | 22 |
| vwl at the trimmed code (mV) | 113 | 156 | 68 |
| Reset release drop, store / replica (mV) | 2.51 / 2.80 | 2.07 / 2.36 | 2.98 / 3.29 |
| Anode 45 ns after an avalanche (mV) | -0.001 | 0.030 | 0.000 |
| First 16 steps after 100 us holds, spread about their mean (%) | 0.19 | 0.46 | 1.25 |
| First 24 steps, the stretch row (%) | 1.25 | 2.74 | 1.54 |

The figures come from the clean-clone CI run of commit 6ced3a5 (column, gate and flatness benches). The column bench reads its frames in 40 us, with slots of 100 clocks, and its step after trim lies about 1.4% below what the 100 us frame gave at tt (20.50 mV in the CI run of e4a0188). The comparator's mean offset with the follower pair, over the 30 samples of the offset bench of that run, is +0.15 mV. The comparator's kickback sets that mean, at about 1 mV for each fF of load on either line, and the reference line's 43 fF leaves -0.01 to +0.15 mV without mismatch at tt, ss_cold, ff_hot and ss, 1.9 V, 0 C (the offset deck on commit 15e3b5a, outside CI).

A pixel that counts alone steps more than the trial's eight lit pixels, whose charge lifts vwl, and its step grows by 1.6 to 1.9% over the tens of microseconds after its deselection, while the follower's floating source lifts its store. The trim at each corner, with every pixel lit, then gives a lone pixel, in mV:

| Corner | Code | From the first window after its deselection | From 35 us after |
|---|---|---|---|
| tt | 11 | 20.12 | 20.45 |
| ss_cold | 3 | 20.13 | 20.51 |
| ff_hot | 22 | 20.07 | 20.42 |
| ss, 1.9 V, 0 C, high R and C | 8 | 20.34 | 20.70 |

These are the lone_early_step and lone_late_step rows of `make held-code` on commits 15e3b5a (late) and 6934063 (early), which differ only in the early rows' bench (the pixel reset with select on for 40 clocks after the release, as the readout's slot does, eight photons at mid-window, and the store read with select on before the deselection and 40 clocks after the reselection).

![Share of a full step against photon delay](plots/gate_profile.png)

![Storage node of the flatness bench](plots/staircase.png)

`scripts/plots.py` makes both plots from the gate bench at every corner and pixel 0's storage node in the flatness bench at tt, of the CI run of commit 019bed9. The step against code has not been swept on the third pixel's drawn quads (`make code-sweep`), so its plot is gone with the plateau pixel.

## The step as the pixel's own

A tester trims once, at one temperature and supply, and SPADs differ from pixel to pixel, so the step must hold at a fixed code over the specification's range and for any SPAD. Project rows hold it, each from a short bench at every corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| qs_validity, step change with BSIM4's transient NQS option on every pulse-path transistor | at most 10% | 2.53 | 1.09 | 0.34 |
| fixed_code_hold, largest change at 0 C, 70 C, 1.7 V or 1.9 V at the code trimmed at 27 C and 1.8 V | at most 10% (stretch 5%) | 4.98 | 7.04 | 6.70 |
| spad_spread, largest change for a SPAD variant | at most 10% | 2.58 | 3.78 | 1.64 |
| photon_spacing, second photons 50 ns, 10 us and 15 us after the first | at most 5% | 0.20 | 0.004 | 0.31 |
| dark_after_lit, change in the 15 us after a count scaled to 100 us, in counts | under 0.05 | 0.002 | 0.001 | 0.022 |
| dark_hold, a dark deselected store over 15 us with the windows running, scaled to 100 us | at most 1 mV | 0.11 mV | 0.17 mV | 0.33 mV |
| eight_against_one, seven pixels among eight lit against one alone | at most 1% | 0.39 | 0.30 | 0.20 |

The hold bench finds the code for 20 mV at 27 C and 1.8 V for each corner's process, from the all-lit step at codes 8 and 24, and holds it (the held-code table under "Production trim" holds the controller's own code instead):

| Process | Held code | 27 C, 1.8 V | 1.7 V | 1.9 V | 0 C | 70 C |
|---|---|---|---|---|---|---|
| tt | 10 | 19.87 mV | 20.86 | 19.55 | 20.41 | 19.46 |
| ss | 6 | 19.99 mV | 21.40 | 19.50 | 20.23 | 19.56 |
| ff | 17 | 20.48 mV | 21.19 | 19.11 | 20.18 | 19.90 |

Temperature moves the step by at most 2.8%, and the supply by up to 7.0%, at ss and 1.7 V. Each of these moves one condition at a time; at the crossings of supply and temperature the held step leaves 19 to 21 mV (see "Held code").

The SPAD variants are a swing 50 mV lower and higher than 1.5 V, half and twice the 800 Ohm series resistance, 0.7 and 1.4 times the 50 fF anode capacitance, and twice and half the 0.56 ns avalanche. Every variant stays within 3.8% of the nominal SPAD's step: twice the avalanche length at ss_cold gives 96.2%, half of it at tt 102.6%, and twice the series resistance 98.5%, 99.5% and 99.4% at tt, ss_cold and ff_hot.

The figures come from the clean-clone CI run of commit 05d86f4 on 2026-12-22, with both quads extracted.

## Model

`model/` holds a real-number SystemVerilog model of the column for Icarus Verilog, one module a block, with the ports of the transistor column. It runs with the synthesisable controller unchanged, and `rtl/tb/logic_bench.sv` checks the controller on it (the logic_bench row). Its equations are:

| Block | Equation |
|---|---|
| trim_string | tap = vtrim_hi - (vtrim_hi - vtrim_lo) k / 32 |
| level_buffer | vwl approaches LEVEL_SHIFT_V + LEVEL_GAIN tap with time constant LEVEL_TAU_US, and each counted photon lifts it by LEVEL_LIFT_MV |
| window_driver | the line opens WINDOW_OPEN_DELAY_NS after the window input rises and shuts WINDOW_CLOSE_DELAY_NS after it falls |
| pixel, step | s(n, vwl) = 1000 STEP_GAIN (CUT_V - vwl) (1 - STEP_DRIFT n) in mV, with vwl and CUT_V in volts, landing on the store at the next rise of the preset (clk high, or win_en low) |
| pixel, gate | g(t) = 1 / ((1 + exp(-(t - t_open - GATE_OPEN_NS) / GATE_OPEN_TAU_NS)) (1 + exp((t - t_close - GATE_CLOSE_NS) / GATE_CLOSE_TAU_NS))) |
| pixel, hold | the store moves by DROOP_MV_PER_US while held, fitted over a 16 us dark hold with the windows and the clock running, and reset release leaves vrst - RELEASE_MV |
| reference_follower | release leaves vref - REFERENCE_RELEASE_MV |
| column_sink | col = FOLLOWER_GAIN store - FOLLOWER_SHIFT_V, plus a seeded Gaussian draw of NOISE_MV at each sample and compare |
| comparator | decision = col - ref_out + FOLLOWER_GAIN OFFSET_MV > 0 |

The model bench (`benches/model.py`, the model_agreement row) fits every parameter at each corner from one transistor run of the column with both quads extracted and the clock and the windows running throughout, and a .noise run. The fit part counts one pixel in four windows at each of codes 4, 12, 20 and 28, a staircase of 12 counts, photons stepped across both window edges, and two windows with seven pixels lit for the lift of vwl, and reads a dark pixel 2 us after its release and again 16 us later. The same run then counts the trim's eight lit windows after a reset at codes 24, 16 and 8, the model runs the same stimulus, and the largest difference of the mean step is step_error_pct. `model/README.md` gives the fit in full.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| STEP_GAIN, CUT_V | 0.0814, 0.372 V | 0.0949, 0.376 V | 0.0748, 0.341 V |
| STEP_DRIFT | 0.00101 | 0.00076 | 0.00114 |
| LEVEL_GAIN, LEVEL_SHIFT_V | 0.751, 11.5 mV | 0.775, 7.5 mV | 0.697, 20.9 mV |
| LEVEL_TAU_US | 0.72 | 0.82 | 0.65 |
| LEVEL_LIFT_MV | 0.230 | 0.245 | 0.224 |
| WINDOW_OPEN_DELAY_NS, WINDOW_CLOSE_DELAY_NS | 0.148, 0.178 | 0.189, 0.225 | 0.124, 0.144 |
| GATE_OPEN_NS, GATE_OPEN_TAU_NS | -0.089, 0.004 | -0.096, 0.003 | -0.089, 0.002 |
| GATE_CLOSE_NS, GATE_CLOSE_TAU_NS | -0.439, 0.066 | -0.565, 0.081 | -0.368, 0.053 |
| DROOP_MV_PER_US | -0.0206 | -0.0041 | -0.0049 |
| FOLLOWER_GAIN, FOLLOWER_SHIFT_V | 0.851, 0.398 V | 0.837, 0.416 V | 0.856, 0.362 V |
| NOISE_MV | 0.339 | 0.327 | 0.366 |

| Step with all eight pixels lit (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 8, transistors / model | 19.47 / 19.53 | 22.89 / 22.93 | 15.62 / 15.52 |
| Code 16, transistors / model | 22.68 / 22.42 | 26.98 / 26.37 | 18.17 / 17.98 |
| Code 24, transistors / model | 25.54 / 25.31 | 30.20 / 29.80 | 20.37 / 20.44 |
| step_error_pct (limit 5%) | 1.12 | 2.28 | 1.02 |

The figures come from the clean-clone CI run of commit 05d86f4. With the windows running, vwl moves by only 0.70 to 0.77 of the tap's step (LEVEL_GAIN), so a code moves vwl by about 4.6 mV at tt.

## Controller

The controller (`rtl/controller.sv`) runs the trim, the load and the readout. Its registers are grouped behind the kit's integrated clock gates (`sky130_fd_sc_hd__dlclkp_1`), so each group is clocked only on the edges where it changes, and it counts its long phases in a ripple counter. rst_n, start and load reach it through two-flop synchronisers, which are clocked only while the controller is idle. Its parameter SLOT_CLOCKS sets the readout slot, 250 clocks in the product, which reads every pixel 10,000 times a second. The column bench co-simulates a build with 100-clock slots, which keeps every part of the slot but the wait and makes the frame 40 us.

`flow/run.py` takes it through the kit's stock OpenROAD flow (sky130hd): synthesis, floorplan, placement, the clock tree stage, routing and finishing, and then times the routed design with its extracted parasitics at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% derate, one corner per session. Every ripple stage after count[0] has a generated clock on the kit inverter that follows it, and the flow fails if any register is unclocked. Every output is constrained to settle before the window opens at clk's falling edge. The tree stage builds no buffered tree, because a buffer tree on clk drew 4.5 to 31 uA, and the controller's own gates drive at most 13 sinks each (`doc/notes/controller-routed-current.md`).

| Figure | Value |
|---|---|
| Setup slack, worst of slow and fast | 7.18 ns |
| Hold slack, worst of slow and fast | 0.091 ns |
| Routing and antenna violations | 0 |
| Die area | 5,579 um2 (core 5,107 um2, cells 3,262 um2) |
| Current over the operation bench's scored readout slot, synthesized | 2.83 uA |
| Current over the same slot, routed, with its wiring | 3.25 uA |
| Column at tt with the routed controller, the supply_current row | 13.81 + 3.25 = 17.06 uA (limit 12 uA, open) |

The operation bench runs the same flow and adds the routed figure, at the activity of its own run over the scored readout slot, to the current that ngspice measures over that slot, so the supply row holds the routed controller. The clock input clk carries about 11.3 fF of wire, gate and flop clock pins, whose 0.41 uA at 20 MHz comes from the clock's driver and is not in the supply row. The slacks, violations and the controller's currents are from the flow and operation benches in the clean-clone CI run of commit 6ced3a5, and the die area from the flow bench in the CI run of commit d2d9d2b. The column's 17.06 uA is from the operation bench of the same run of 6ced3a5, and `signoff/pending` gives where it goes.

## Crossed corners

Sign-off runs tt, ss_cold and ff_hot, and `signoff/crossings.toml` adds the two crossings where the step lies highest and lowest, ff with 1.9 V, 70 C and high R and C, and ss with 1.7 V, 0 C and low R and C. There it holds the steps at codes 3 and 28 on both sides of 20 mV, so that the trim lands inside codes 3 to 28 with margin. The bucket is a MIM capacitor and the store a MOS one, so the passives' corner moves the step more than the transistors' do.

Every crossing of `benches/crossed_corners.toml` was run once outside CI, with the schematic quads and the bucket at 1.5 by 1.5 um (the kept design has both quads extracted and a 1.9 by 1.9 um bucket), in copies of the mismatch bench without mismatch at codes 3 and 28 (2026-12-20, the working tree shortly before commit e04b379, whose bucket is 1.8 by 1.8 um):

| Crossing | Step at code 3 / 28 (mV) |
|---|---|
| ss, 1.7 V, 0 C, typical R and C | 16.22 / 26.55 |
| ss, 1.7 V, 0 C, low R and C | 14.38 / 23.21 |
| ff, 1.7 V, 70 C, typical R and C | 16.79 / 25.68 |
| ff, 1.9 V, 70 C, high R and C | 17.99 / 27.52 |
| sf, 1.7 V, 0 C | 16.28 / 25.50 |
| sf, 1.9 V, 70 C | 14.95 / 23.40 |
| fs, 1.7 V, 0 C | 17.15 / 26.64 |
| fs, 1.9 V, 70 C | 14.34 / 23.35 |

Every crossing brackets 20 mV between codes 3 and 28. `make crossed-corners` (the gate, stability, noise and offset benches and the step at five codes at every crossing) was not rerun on the present design.

The controller's own trim at ss, 1.9 V and 0 C with high R and C, with every pixel lit in each trial, lands on code 8. A pixel that then counts alone, read with select off, steps 20.21 mV (the trim_crossing_step row), and one read as the readout reads it steps 20.34 mV from the first window after its deselection and 20.70 mV from 35 us after it, all inside 19 to 21 mV (the lone_early_step and lone_late_step rows; `make held-code` on commits 15e3b5a and 6934063).

## Area

The pixel quad and the column sink pair are drawn in Magic, and the controller is placed and routed by the OpenROAD flow. The other blocks are schematics, and their area below is an estimate from their devices.

| Block | Area (um2) | Source |
|---|---|---|
| Two pixel quads, 35.3 by 100 um each | 7,050 | drawn |
| Column sink pair, 10.3 by 8.3 um | 85 | drawn |
| Controller, die of the routed block | 5,580 | routed |
| Level buffer's 45 pF MIM capacitor, at about 2 fF/um2 | 22,500 | estimate |
| Comparator, 100 by 1 um input pair and latch | 600 | estimate |
| Trim string, 32 res_high_po of 0.35 by 10 um, switch tree and code inverters | 800 | estimate |
| Reference follower, OTA, window driver, bias, transfer level with its 1 pF, and 26 kit cells | 800 | estimate |
| Column, with 20% more on the undrawn blocks for their wiring | about 42,000 | estimate |

The MIM capacitor is more than half of the column. It lies between metal3 and metal4, so part of it can be placed over the controller and the analog blocks. The pixel's gates add up to 47.9 um2 (W times L over its sixteen transistors), and its bucket is a 3.6 um2 MIM capacitor above them.

![Layout of the column sink pair](plots/column_sink_layout.png)

Each sink is two W=0.5 L=8 fingers, placed A B B A from bottom to top between two dummy fingers whose gate, source and drain are on vss. The sources and the substrate ties at top and bottom are joined on local interconnect. nbias leaves on metal1 to the left, ref_out on metal1 to the right, and col on a metal2 strap that joins the two outer fingers. `make layout` draws the cell from `layout/column_sink.tcl`, and `$PYTHON_EXE scripts/layout_png.py build/layout/column_sink.gds doc/plots/column_sink_layout.png` makes the picture with KLayout's Python module. `signoff/column_sink.toml` signs the pair off on its own.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic) | no violation |
| LVS (netgen) | 4 devices and 4 ports match, dummies dropped |
| Wiring capacitance (Magic, C only) | col 0.71 fF, ref_out 0.40 fF, 4.6 fF in all |
| sink_match, both drains at 0.8 V | below 1e-10 % at tt, ss_cold and ff_hot (limit 1%) |

The pixel quad takes 35.3 by 100 um, four pixels at a 25 um pitch. Each pixel's transistors and their wiring fill a band of 24.4 by 17.7 um (430 um2) at the bottom of its pitch, and the column lines run in a strip beside the bands. The rest of each pitch, 7.4 um high, is left for the SPAD, whose anode lands on a 1 by 1 um metal2 pad (anode0 to anode3).

![Layout of the pixel quad](plots/pixel_quad_layout.png)

The four pixels are one drawing, repeated without a flip. MC2 sits in its own p-well inside a deep n-well pocket (7.0 by 9.5 um over its n-well ring), tapped to node2. Every device wider than 2 um is in the upper row, and M1, M9 and MC10 sit in the lower row under MC2. Bucket and fill are joined by metal1 bars across their own contacts in the upper row, and M14, MC17 and M13 share one fill diffusion, because each femtofarad on fill takes about 2.3 mV off the step. A vss track runs between the window line and the bucket and fill wiring, because the window's closing edge otherwise pushes charge into them (doc/notes/quad-window-beside-bucket.md). The bucket capacitor C16 is a MIM capacitor over M5's drain. The column lines are metal2, with preset beside the vss shield and transfer next to vrst, and win and col keep their empty slots.

`make layout` draws the quad from `layout/pixel_quad.tcl`, and `make netlists` builds its LVS schematic, `build/netlist/pixel_quad.spice`, from the pixel's netlist and `spice/pixel_quad.spice`. Every device's W, L and finger count is in the tables at the top of the script, and the placement and routing follow from them. `signoff/pixel_quad.toml` signs the quad off on its own, and every column bench simulates both quads extracted.

Magic writes the whole diffusion of a net on the source of a device whose source and drain are both on that net. MC17's source on fill is written with 0.615 um2 and 5.78 um instead of its own 0.079 um2 and 0.80 um, so the extracted quad carries about 0.5 fF more on fill than the drawing, and every bench on the extracted quads gives a step 10 to 13% below the drawn one (doc/notes/quad-mos-capacitor-junctions.md). The trim takes it up, and the figures of this datasheet are those of the extracted quads.

| Net | Wiring capacitance a pixel, to the substrate and all other nets |
|---|---|
| node2 | 7.91 fF (4.4 fF of it the p-well over the deep n-well) |
| bucket | 0.99 fF |
| fill | 0.59 fF |
| store | 6.53 fF |

The wiring figures come from the extracted quad of the drawing of this commit, summed over every capacitor that Magic writes on the net.
