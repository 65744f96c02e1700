# Controller clock gates, synchronisers and reset

## Failure

The design review lists three faults of the controller and a weak test (doc/design_review.rst, cases 22, 24 and 25).

- The clock gates were a behavioural latch and AND gate. Synthesis placed them as two cells, and a clk that reaches the AND later than the latch gives a runt pulse at clk's fall, where the window opens.
- rst_n, start and load came from the tester straight into the registers. Released near a clk rise with start high, rst_n let the state leave reset one edge before bit_index, and the trim then ran a trial at code 16 as bit 0 and ended on 16 or 17.
- The reset test passed a controller that never started, and no bench raised start, load or rst_n outside the readout.

## Fix

Under `SYNTHESIS`, which yosys defines, each gate is the kit's integrated gate `sky130_fd_sc_hd__dlclkp_1`. Verilator in d_cosim and Icarus keep the behavioural gate. `scripts/controller_power.py` now reads the RTL with `-D SYNTHESIS` instead of swapping in a stub, so the power figure and the flow see the same netlist.

rst_n clears a two-flop reset synchroniser at once, and its second flop releases every other register on a clock edge. start and load pass two flops each. These six flops sit behind a new group gate, `input_gate`, which is enabled only in idle, so they draw nothing in operation. Their flops are cleared by rst_n itself, so that a start held through the release is sampled while the reset synchroniser still counts. The trim therefore begins two clocks after the first edge that samples start, and it takes 840 clocks to trim_done with the rounding trial and 686 without it (838 and 684 before). Note that code_in is read when load leaves the synchroniser, two to three clocks after load rises, so the tester sets code_in before load and holds it until trim_done, and holds start and load high until trim_done as well, because a pulse of one clock can fall in both flops' apertures and be lost.

The reset test now checks every output clock by clock after start, through all six trials of a trim with every decision low and the first readout slot. The testbench pulses start and load at the first clock of every trim phase and readout part and expects the outputs unchanged, pulses rst_n in each trim phase and in each part of the first slot and expects all outputs low and then a clean trim after the next start, and releases rst_n 3 ps before, at and 3 ps after a clk rise with start high. The windows then start two or three edges after the release, and the trim ends on the right code.

## Current

The controller's current was measured with the operation bench's activity at tt, decisions 011110, from the start of the second readout frame to the end of the run.

| RTL | Window (us) | Current (uA) |
| --- | --- | --- |
| Before the repairs (commit 3395661) | 142.15 to 231.9 | 2.984 |
| Kit gates, synchronisers, kit inverters after the ripple stages | 142.25 to 232.0 | 3.217 |
| Ripple stages as kit flops whose Q_N feeds the toggle | 142.25 to 232.0 | 3.114 |
| count[0] on the fall of clk, as a kit flop with Q_N | 142.25 to 232.0 | 2.925 |
| Ripple inverters as inv_1 instead of clkinv_1 | 142.25 to 232.0 | 2.854 |

Each row is `python3 scripts/controller_power.py --decisions 011110 --microseconds END --window-start START`. The window moved by two clocks because the trim is two clocks longer. Of the 0.23 uA that the second row adds, the seven kit inverters that carry the ripple stages' generated clocks draw 0.14 uA, half of it in the one after count[0], which toggles at 10 MHz. The last three rows came from the routed controller's current (doc/notes/controller-routed-current.md), and they leave the synthesized figure 0.13 uA below where it started.

## Benches

With the final RTL, `signoff sim signoff/ingate.toml operation --corner tt` gives final_code = 15, controller_ua = 2.8543, idd_ua = 11.491 and count_errors = 0, and `signoff sim signoff/ingate.toml column --corner tt` gives trim_done at 42.25 us (840 clocks after the edge at 250 ns), code 15, step_mean_mv = 20.387 and count_errors = 0. `python3 -m pytest -q tests` passes, with the testbench and the reset test in Icarus.
