Design review
=============

The plan of the column was checked by working concrete cases through it by hand, from the specification and the plan alone, and each fault was kept only with a failing case. A second reading of the plan added cases 12 to 15. The table gives each case, how severe it is, what was done, and the test or run that covers it. Cases that are still open also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Node2 peaks a body-affected threshold below the anode's 1.5 V, near 0.85 V, so M5 has about 0.3 V of overdrive and one code of the trim moves the step by 6 to 8%.
     - high
     - MC2 and M5 are LVT. M3 and M9 are LVT as well and MC2 is drawn 1 x 3 um, which brings node2 to 0.90 V at every corner. The string's LSB is 2.5 mV, and a sixth trial rounds to the nearer code.
     - ``trim_step`` at every corner. The code sweep of ``make code-sweep`` records the step for each code at each corner.
   * - 2
     - When reset is released, the store falls a few millivolts below vrst, and vref has no such drop, so eight steps no longer span 160 mV.
     - high
     - vref is sampled onto a replica store through a replica native switch, on the same reset edge.
     - ``trim_step``. The column bench prints the release drop of the store and of the replica.
   * - 3
     - The comparator's kickback lands on about 35 fF on the column and 8 fF on the reference line, so the compare is decided by kickback.
     - high
     - The reference line carries a copy of the column line's wire load and seven off select junctions.
     - ``offset_sigma``. The offset bench run without mismatch gives the mean offset with kickback.
   * - 4
     - The controller's own current was not in the supply budget, and d_cosim draws none.
     - high
     - The controller is clock-gated and counts its long waits with a ripple counter. The operation bench adds OpenSTA's power of the synthesized controller, with the same run's activity, to the current of the transistors. The controller draws 2.9 uA against its 2 uA budget.
     - ``supply_current``
   * - 5
     - With every pixel lit, the pixels' pulses lift the window line by 12 to 36 mV in a 1 kOhm driver, in the trim but not in operation.
     - high
     - The driver's output NMOS is 32 um of LVT (about 30 Ohm), and vwl has 45 pF of MIM capacitance. A tighter 1 mV rule would need 72 um and about 4 uA more supply current.
     - The step at code 21 with eight pixels lit in one window (mismatch bench, 19.96 mV at tt, interpolated from the code sweep) against one pixel lit (gate bench, 20.07 mV at mid-window), 0.5% apart.
   * - 6
     - The first reads after the trim have no reset made in the run before them.
     - high
     - The controller resets every pixel at the end of the trim, and each read is scored against the reset sample of the frame before.
     - ``function_tt`` and ``function``
   * - 7
     - vwl has not settled at the end of the trim, so the first counts come out large.
     - medium
     - The controller settles 200 clocks at the final code before the global reset.
     - ``function``
   * - 8
     - ngspice's default gmin of 1e-12 S discharges the store by several millivolts in a 100 us hold.
     - medium
     - Every simulation sets gmin to 1e-15 S.
     - ``step_flatness``
   * - 9
     - The offset budget left out the follower gain and the error of a sigma from 30 samples.
     - medium
     - The pixel and reference followers are 4 x 3 um LVT devices, and the comparator's input pair is 100 x 1 um.
     - ``offset_sigma``
   * - 10
     - The flatness bench would need about 2 million timepoints.
     - medium
     - The windows are parked during the holds and run for 10 us before each photon. No run with the windows running through the holds has been made yet.
     - ``step_flatness``
   * - 11
     - A residue on the anode 45 ns after a count lowers the next step in the trim's consecutive windows.
     - medium
     - The quench recharges the anode to within 0.02 mV in 45 ns. Node2 is held at ground by a keeper while the window is shut, because without it node2 was left near -0.3 V after every count.
     - The gate bench prints the anode 45 ns after a count. The flatness bench counts in consecutive windows.
   * - 12
     - A trimmed part loses its code at power-down and can only get it back from a new trim with the test laser.
     - medium
     - The controller takes ``code_in`` and ``load``, which set the code, settle vwl, reset the pixels and start the readout.
     - The controller's testbench runs a power-up followed by a load.
   * - 13
     - The first frame after the trim has no reset samples, yet it was the only frame scored.
     - high
     - The benches score the second frame, whose reads follow the first frame's reset samples, and fail unless all eight reads are scored.
     - ``function_tt`` and ``function``
   * - 14
     - The trim's errors can add up to more than 5%, and one landing point at each corner can pass by luck.
     - medium
     - One code moves the step by 2.3% (ff_hot) to 3.3% (ss_cold), so rounding leaves at most 1.7%. The settle leaves 0.2 LSB (0.6%), eight lit pixels against one 0.5%, the comparator's mean offset 0.2 mV (0.1%), and the replica's release drop, 2.5 mV above the pixel's, 1.6%. The sum is at most 4.5%. The trim gave 20.17, 20.61 and 20.37 mV at tt, ss_cold and ff_hot.
     - ``trim_step``, and the code sweep at every corner (``make code-sweep``).
   * - 15
     - With clk and the window aligned, the controller's outputs can change inside a window, and a trial counts seven photons.
     - medium
     - The window opens at clk's falling edge, and every output changes on the rising edge through a kit buffer, 25 ns away. The controller's flow constrains every output to settle before clk's falling edge.
     - ``function``, and ``flow_setup_slack``.

The column that worked at every corner on schematics was then read again, together with runs of it, and the fixes below changed the pixel, the readout and the trim. The pixel's new charge packet was reviewed on its own before it was kept, and its cases follow the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The step is the charge that M5 passes while node2's 0.3 ns pulse crosses its threshold, so it moves about 1.35% per mV of any threshold in the pulse path, and the pixel-to-pixel sigma was 17.2% against 6%.
     - high
     - M3 is held off by a longer LVT delay chain, so node2 holds a plateau for about 0.35 ns and M5 conducts in saturation over it. That lets every device in the pulse path grow (M5 1/3.4, MC2 4 x 3, M3 4/0.3). Three recorded attempts are in ``doc/notes/pixel-step-mismatch.md``.
     - ``step_sigma``. ``make swing`` records the step for an anode swing 50 mV below and above 1.5 V.
   * - 17
     - The sign-off cost about 500 CPU-minutes, so a 2-core machine could not finish CI in 120 minutes, and the long benches ran out of their own limits.
     - high
     - Every bench simulates less time with the windows running (``doc/notes/bench-signoff-time.md``). No row lost a corner, a sample or a condition.
     - The CPU time that ``.ci/run`` prints.
   * - 18
     - A photon that arrives while its pixel is selected moves the store by only part of a step at the read, because the store then settles with the column line and the comparator's 0.7 pF input. A photon 0.3 us after select rises read as 0.82 of a count.
     - high
     - M12 grounds node2 while sel is high, so a selected pixel does not count. Each pixel is blind for 83 clocks of every 2000, which the datasheet states as dead time.
     - ``function_tt``, whose bench sends photons in every window of the scored frame, selected or not, and one in the last window before each pixel is selected and before each read.
   * - 19
     - While the windows stopped for 40 clocks in each compare, vwl fell by 38 to 57 mV and the next trial's counts came out up to 66% large.
     - medium
     - The windows never stop after start. The compare keeps them running, and after any stop of the bench's window input they must run 8.5 us before a count is within 1%.
     - ``trim_step``. The rows ``gate_vwl_settled``, ``mismatch_vwl_settled`` and ``flatness_vwl_settled`` fail where vwl still moves by more than 0.25 mV across the photons that follow a full stop.
   * - 20
     - Dark windows at ff_hot lower a held count by 1.85 mV in 100 us, over the plan's 0.5 mV droop budget.
     - low
     - The model bench reads a dark pixel across a 100 us hold as the readout does, and the datasheet states the change: the store reads 0.8 to 1.7 mV higher after the hold (0.04 to 0.08 of a count), because the store creeps with M7's floating source while deselected and the next select takes most of it back.
     - ``step_flatness``, and the model bench's DROOP_MV_PER_US at every corner.
   * - 21
     - The column was read 40 ns after each sample mark, 14 ns after a window, so a photon in that window read as about half a step.
     - high
     - The column is read 20 ns after each sample mark, 5 ns before the next window opens. The pixel being read is selected and therefore blind, and the last window in which it counts comes before its select rises, 2 us before the read.
     - ``function_tt``
   * - 22
     - Once the quads carry layout keys, the planted fault that edits the pixel's schematic reaches no bench.
     - medium
     - The column now simulates both extracted quads, and the circuit fault moved to the window driver, which stays schematic: its output PMOS typed 1 um wide in place of 10 um. The gate rows do not see it, because each full step shares its case's opening edge and a late photon still misses the plateau, so the project row ``gate_line_rise`` holds the line's closing edge within 150 ps (825 ps at tt with the fault).
     - ``faults``, entry ``driver_pullup_narrow``
   * - 23
     - A bench limit of 10 minutes could not hold for the column and operation benches, whose trim alone was 95 us of windows.
     - medium
     - Each settle is sized to the code step before it (152 to 64 clocks), the compare is 16 clocks, and the trim takes 840 clocks (42.0 us) from the edge that samples start.
     - The controller's testbench checks every phase length, and the CPU time that ``.ci/run`` prints.
   * - 24
     - The gate bench's full step came from a photon 5 ns into a 10 ns window, where vwl had moved after the line's charge, so a 1.0 ns window gave 106% of it at ss_cold.
     - medium
     - Each full step comes from a long window with the photon at the same delay as its case, 0.75 ns for the 1.5 ns window and 0.5 ns for the 1.0 ns window.
     - ``gate_mid``, ``gate_mid_1ns``

The new charge packet and the select keeper were read by a reviewer who had no part in them, from the specification and the changed plan, with single-pixel decks at each corner (vwl set for a 20 mV step, the real window driver, vwl held by 45 pF). The cases it found are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - M5 (1/3.4 um) holds about 4 fC in its channel on the plateau and passes a packet of 0.58 fC, and its transit time (1.6 to 2.2 ns) is several times the 0.35 ns plateau. With BSIM4's non-quasi-static option on M5 alone the step is 61.4 mV where the kit's quasi-static models give 20.0 mV, and the step then depends on where the photon lands in the window. Every kit model card sets the option off, so no row can see it. The landed pixel had the same exposure through its 3 um MC2 (5.8 mV instead of 20 mV).
     - high
     - None in this stage. Short channels in the pulse path (attempt 3 in ``doc/notes/pixel-step-mismatch.md``, every channel at or below 1 um) bring the two models within 40%, but lose the trim range at ss_cold and 0.34 uA of supply. The point stays open in ``signoff/pending``, and a recorded run with the option on every pulse-path device is the next step.
     - Not covered by any check. ``signoff/pending`` row ``pixel-nqs``.
   * - 26
     - The step follows the SPAD's swing at 0.5 to 0.8% per mV: a swing 50 mV lower or higher gives -28.8% / +35.0% at tt, -32.6% / +40.9% at ss_cold and -25.6% / +30.4% at ff_hot. At ss_cold the trim has about 16% of step left above the trimmed code, so a swing about 25 mV low uses it up.
     - medium
     - The change is stated in the datasheet, from ``make swing``. A plateau set by a level (node2 clamped to a reference) would remove it and is left to the next pixel change.
     - ``make swing``, a recorded run.
   * - 27
     - The rework adds about 0.17 uA to a supply row that had 0.33 uA to spare, and the routed controller's clock tree is budgeted from the same remainder.
     - medium
     - With the reworked pixel and the select keeper the operation bench drew 12.02 uA at tt. The window driver's output NMOS went from 32 to 24 um, and the bench then drew 11.43 uA (``doc/notes/supply-after-pixel-rework.md``).
     - ``supply_current``
   * - 28
     - With all eight pixels lit the window line rises 4.8 to 5.5 mV during the pulses against the plan's 1 mV, and in single-pixel decks the step with eight pixels lit is 0.7 to 2.0% larger than with one. The trim lights all eight, so the step in operation can come out up to 2% below the trimmed one.
     - medium
     - None yet. With the 24 um driver NMOS that the supply row needs (case 27), the line rises 7.9 to 10.7 mV with eight pixels lit (mismatch bench without mismatch, highest level inside the lit window against the window before, at tt, ss_cold and ff_hot). The column bench's step after trim comes from a burst in which one to eight pixels count in each window, and lies within 2.5% of 20 mV at every corner. A stiffer line (local decoupling, or a driver whose gates cost less supply) is left to the next change.
     - ``trim_step``. ``signoff/pending`` row ``window-line``.
   * - 29
     - A select edge 0.25 ns into the plateau cuts the count to about half.
     - low
     - Select changes only on clk's rising edge, 25 ns from the window, which opens at clk's falling edge. The datasheet states that phase as a condition on the window input.
     - ``function_tt``
   * - 30
     - The bench's anode peaks at 1.447 to 1.482 V, not the 1.5 V limit, because MC2 (about 100 fF) loads the 50 fF SPAD, and a trigger of 1.0 ns instead of 0.56 ns raises the step by 2.7%.
     - low
     - The bench keeps its 0.56 ns avalanche, which reaches the breakdown limit on an unloaded anode. The dependence belongs with case 26.
     - ``make swing``

The reviewer found sound: the select keeper (a photon at mid-window while selected gives 0.2 to 0.3% of a count, and a select edge outside a window makes no count), the dead time (the reviewer counted 84 clocks of 2000 from the RTL, where the controller's testbench checks select high for 83), M5 in saturation to the 24th step, the step change per half code (under 2%), the trim settles (at most 0.12 of a code at ss_cold and ff_hot), and the mismatch estimate (3.46% from the kit's matching constant against 3.48% measured).

The controller's SystemVerilog and its benches were then read by hand as a logic designer reads them, and the plan for the model and logic stage was read by one reviewer who had no part in it. Their cases follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The model compared with the transistors after trim cannot fail, because both trims land within half a code of 20 mV even when the model's step is 20% off, so a model fault in the pixel would pass.
     - high
     - The model bench fits its parameters from its own runs (single photons at codes 4, 12, 20 and 28, a staircase, the gate profile and a dark hold) and compares the model with the transistors at codes 8, 16 and 24, in a separate run with all eight pixels lit as in the trim. The planted model fault swaps two pins of the trim string, which moves fit and checked codes apart, so the fit cannot follow it.
     - ``model_agreement`` (1.12, 2.28 and 1.02%, CI run of 05d86f4), and ``faults``, entry ``string_high_pins_swapped`` (13.5 to 16.9%).
   * - 32
     - The supply row binds at 11.67 uA with 2.88 uA for the synthesized controller, and the routed controller's clock distribution and wiring come on top.
     - high
     - The ripple counter stays. The flow builds no buffered clock tree, which drew 4.5 to 31 uA, count[0] toggles on clk's fall so that no hold-delay cell lands on the counter, and the operation bench runs the flow itself and adds the routed controller's current at its own activity: 3.28 uA against 2.85 uA synthesized, 11.92 uA for the column at tt (case 38).
     - ``supply_current``
   * - 33
     - The clock gates were a behavioural latch and AND gate, which synthesis places apart, so a late clock at the AND gives a runt pulse at clk's fall, where the window opens.
     - medium
     - Each gate is the kit's integrated gate ``sky130_fd_sc_hd__dlclkp_1`` under ``SYNTHESIS``, and the behavioural one in simulation. The power script reads the same RTL.
     - ``flow_setup_slack``, ``flow_hold_slack``, ``logic_bench``
   * - 34
     - The ripple counter's stages were unclocked under a single clock, and with generated clocks the release of count_hold showed a false removal miss.
     - high
     - Each stage after count[0] has a generated clock on the kit inverter that follows it, and count[0] toggles on clk's fall, so the release of count_hold has half a clock of recovery and removal against every stage with no exception. The flow fails on any unclocked register.
     - ``flow_setup_slack`` (7.18 ns), ``flow_hold_slack`` (0.091 ns), ``flow_violations`` (0)
   * - 35
     - rst_n's release, start and load were not synchronised. Released near a clk rise with start high, bit_index left reset one edge after the state, and the trim ran code 16 as bit 0.
     - medium
     - rst_n is released through two flops, and start and load pass two flops each, behind a gate that clocks them only while idle. code_in is read when load leaves its synchroniser, which the datasheet states.
     - The controller's testbench (``tests/test_controller.py``) releases rst_n 3 ps before, at and 3 ps after a clk rise with start high, and ``logic_bench`` trims after a reset pulled during a trim.
   * - 36
     - The reset test passed a controller that never starts, and no bench raised start, load or rst_n outside the readout.
     - medium
     - The reset test checks every output clock by clock through a whole trim and the first readout slot. The testbenches pulse start and load in every trim phase and readout part and expect no change, and pulse rst_n in each and expect idle outputs and then a clean trim.
     - ``logic_bench`` runs the reset test and the self-checking bench on the model, and ``tests/test_controller.py`` runs the testbench with the pulses. The planted fault ``pixel_advance_early`` gives 88 failures in ``logic_bench``.

The change to the controller (integrated clock gates, synchronisers, the counter on clk's fall and the flow with no buffered tree) was read by a reviewer who had no part in it, from the specification, the plan and the change, with Icarus runs of the RTL and of the synthesized netlist and OpenSTA runs of the routed netlist at eleven library corners. It found the cases below. It found sound: a release of rst_n at 104 phases of clk with start high (the trim always ends 840 clocks after the edge that samples start, on the right code), every output settling within 4.2 ns of clk's rise at the slow corner, every one of the 41 flops cleared or set by the reset, recovery and removal of count_hold at 23.2 ns or more, the flow's two corners as the worst of those eleven for setup and hold, and every clock net in the parasitics and timed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 37
     - code_in is read when load leaves its synchroniser, two to three clocks after load rises. Held for two clocks after the edge that samples load, as first written, it changes on or before the edge that reads it, and the load takes the wrong code at every phase of load against clk (code 0 for 23 in Icarus).
     - high
     - The datasheet has you set code_in before load and hold both until trim_done, and the SDC's comment says so.
     - ``logic_bench`` raises load 1 ns after a rising edge, the phase that reads code_in latest, holds load and code_in until trim_done and then changes code_in.
   * - 38
     - The supply row added the synthesized controller's current (2.85 uA) while the routed one draws 3.28 uA, so 0.43 uA of the column's margin was in no row. One hold-delay cell on a 10 MHz net would break the 12 uA row with CI still passing.
     - high
     - The operation bench runs the controller's flow itself and adds the routed controller's current at the activity of its own run, so supply_current holds the routed figure.
     - ``supply_current``
   * - 39
     - The charge of clk's input net (about 11.3 fF of wire, gate and flop clock pins) goes into neither current figure, because OpenSTA gives a net's power to its driver, the port. At 20 MHz it is 0.41 uA from the clock's driver.
     - low
     - None in the macro. The datasheet gives clk's load and says that its driver supplies that current, outside the supply row's vdd.
     - The datasheet's controller section.
   * - 40
     - A start or load pulse of one clock can fall in both synchroniser flops' setup windows and be lost, and a one-clock start raised with rst_n's release can pass the synchroniser while the state is still in reset.
     - low
     - The datasheet has you hold start, or load, high until trim_done. The controller ignores both once it has left idle.
     - Not covered by a simulation, because Icarus has no metastability. Worked by hand.

Review after the specification was built
----------------------------------------

The landed column was rerun from a clean clone and its netlists and benches read, and runs were made with the project's own rig: the extracted quad with M5 drawn as series pieces or with BSIM4's transient non-quasi-static option on chosen devices, the mismatch bench without mismatch at a fixed code over temperature and supply, a dark hold with the windows running, and SPAD variants. Cases 41 to 44 come from these runs, 45 to 49 from working the plan of the third pixel by hand, and 50 from reading the datasheet. The third pixel answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - The step rested on M5's channel, whose transit time (over 1 ns for 3.4 um) was several times the 0.35 ns plateau. At tt with vwl 0.11 V the extracted pixel gave 20.4 mV with the kit's quasi-static models, 58.3 mV with trnqsmod on M5 and 43.9 mV with it on every pulse-path device, and 1.4 mV with M5 drawn as two series halves.
     - high
     - The third pixel's packet settles within the pulse. M5 (LVT 4/0.35) is a switch that empties a MIM bucket to vwl, and the refill through M13 runs for 23.5 ns in subthreshold. Every pulse-path channel is at most 0.5 um long except M9, MC10 and M1, whose timing only has to end the pulse.
     - ``qs_validity`` at every corner (the nqs bench switches every transistor on the anode, node2, node3, bucket and fill nets to a copy of its kit model with trnqsmod = 1).
   * - 42
     - A tester trims once. At tt and the fixed code 15 the plateau pixel's step was 15.7, 19.3 and 24.6 mV at 0, 27 and 70 C, and 25.4 and 14.7 mV at 1.7 and 1.9 V.
     - high
     - The packet is set by the bucket capacitor, vwl and a cut-off that a replica of M13 sets on the bench level vtransfer, with no level taken from vdd.
     - ``fixed_code_hold`` (at most 10%) and the stretch row ``fixed_code_hold_5`` at every corner: the hold bench trims the code at 27 C and 1.8 V for the corner's process and holds it at 0 C, 70 C, 1.7 V and 1.9 V.
   * - 43
     - The step followed the SPAD's swing, series resistance, capacitance and avalanche length.
     - high
     - The bucket is emptied to vwl whatever node2's height or the pulse's length, as long as M5 settles. MC2 sits in its own p-well with its body on node2, which gives M5 the overdrive to settle the bucket at every corner.
     - ``spad_spread`` at every corner: swing 50 mV lower and higher, half and twice the series resistance, 0.7 and 1.4 times the anode capacitance, twice and half the avalanche length.
   * - 44
     - A held, deselected store at ff_hot drifted 5.7 mV in 100 us with the windows running (0.65 mV parked), and the datasheet's hold change came from holds with the windows stopped.
     - high
     - M13 parts the store from the window line. The bucket and fill sit at vq between photons, with M13's gate about a threshold below them.
     - ``dark_hold`` (at most 1 mV over 100 us with the windows and clock running) and ``dark_after_lit`` at every corner; the model's droop is fitted with the windows running.
   * - 45
     - In the charge-transfer candidate the refill through the transfer device never ends, so the step grows with the time to the next photon.
     - high
     - The refill ends at the clock's next rise, when the preset parks bucket and fill at vq, well above the cut-off. The preset is clk OR NOT win_en, so stopped windows keep every bucket parked.
     - ``photon_spacing`` (50 ns, 10 us and 100 us, within 5%) and ``dark_after_lit``.
   * - 46
     - The transfer device's threshold falls about 1 mV/K, 29% of the step at 70 C for a 0.2 V level difference.
     - high
     - The transfer level is a diode-connected replica of 20 M13 fingers, each at about the current that ends a refill, on vtransfer.
     - ``fixed_code_hold``.
   * - 47
     - While M5 holds the bucket at vwl, a transfer device with its gate up conducts a second packet in proportion to the pulse's length.
     - high
     - M14, with its gate on the window line, isolates the bucket from M13 while the window is open, so M13's DC gate level costs no second clocked line.
     - ``spad_spread`` and ``qs_validity``.
   * - 48
     - A trim-range row that trims at 16 crossings costs about 64 CPU-minutes.
     - medium
     - The configuration ``signoff/crossings.toml`` runs the steps at codes 3 and 28 at the two crossings where the step lies highest and lowest, two transients each.
     - ``trim_range_code3`` and ``trim_range_code28``; ``make crossed-corners`` for every crossing.
   * - 49
     - The supply row stood at 11.92 of 12 uA, and the converter mode adds about 0.7 uA.
     - medium
     - The project row ``supply_budget`` holds the supply at 11.5 uA at tt with the routed controller.
     - ``supply_budget``
   * - 50
     - The datasheet's area section said that the column benches still simulated the schematic pixel.
     - low
     - Corrected.
     - Reading the datasheet.

Review of the third pixel
-------------------------

A reviewer with no part in the third pixel worked its plan and its schematic through concrete cases with the project's rig, on the drawn quads (the bucket at 1.9 x 1.9 um) unless a case names the schematic, and reported the faults below with their failing cases. What the reviewer ran and what it only reasoned is kept with each case. Cases 51 to 59 are faults and 60 to 67 the points it found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 51
     - At the codes the trim uses, vwl is 0.2 to 0.23 V and M5 does not finish emptying the bucket. At tt and code 11 a SPAD swing 50 mV lower gives -4.1% and twice the series resistance -82%; at ss_cold and code 4 they give -34% and -98%, against -1.2% and -3.5% at code 16, where the spad_spread bench looks. Fill's charge above the cut-off puts the packet's zero near vwl 0.3 V, so the codes in use sit on the steep part. Step sigma at ss_cold and code 4 is 5.2% over four samples.
     - high
     - Open. The next attempt budgets M5's discharge within 1% of vwl before the pulse ends, with the slowest SPAD at ss_cold, and keeps the trimmed vwl well below the packet's zero (a smaller bucket or wider M5, less charge on fill).
     - ``spad_spread`` (open in ``signoff/pending``); the bench should move to each corner's trimmed code.
   * - 52
     - The column draws about 16.8 uA at tt with the routed controller (12.85 uA from vdd, 0.71 uA from the bench levels, 3.28 uA controller). The window line and driver take 5.89 uA against a 1.5 uA budget and the preset line 3.28 uA, with 41.5 fF of drawn wire a quad, 12 fF of it beside sel3.
     - high
     - Open. Lighten the window line (narrower M5 once case 51 is settled, M11 at 0.42 um, win spaced from vq), route preset away from sel3 on a narrow line, and cut the controller's current.
     - ``supply_current`` and ``supply_budget`` (open).
   * - 53
     - vwl sits above its tap by 62 mV at tt and code 16 and by 102 mV at ff_hot and code 31 on the drawn quads, because the level buffer sinks the line's charge with a 2 uA tail. With 68 fF more on the line, ff_hot's step topped out at 10.9 mV.
     - medium
     - The bucket and the string were set from the extracted column (doc/notes/column-extracted-window-level.md). The line's charge must come down with case 52.
     - ``trim_step`` and the crossings' ``trim_range`` rows.
   * - 54
     - The MIM bucket against the MOS store widens the corner spread (about +-20% for the MIM alone), so the trim lands between codes 4 and 24, with 4% and 4.5% of margin at the range's edges at ss_cold and ff_hot. With the earlier 1.5 um bucket the schematic's sf, 1.9 V, 70 C, low-cap corner could not trim.
     - medium
     - Open. A bucket of the store's kind (a MOS capacitor in inversion in its own p-well, which would also avoid the extraction error of doc/notes/quad-mos-capacitor-junctions.md) is the next attempt. The crossing rows take the passives' corners.
     - ``trim_range_code3`` and ``trim_range_code28`` at the two crossings with high and low R and C.
   * - 55
     - At fs, 1.7 V, 0 C with high caps, one code near the trimmed code moves the step by 7.2%, so half an LSB is 3.6% against the 3% budget.
     - medium
     - As case 51.
     - ``make code-sweep`` (not rerun on this pixel).
   * - 56
     - The clock's duty cycle, the window's phase and the clock's idle level set the step: a 50% clock gives +3.9%, a window 5, 15 or 20 ns later -5.9%, -21.8% or -39.4%, and a clock stopped low lets the store fall 1.13 counts in 10 us.
     - medium
     - The datasheet's ports state the clock's high time, the window's place and that the clock must rest high. The refill could be timed from the window line instead.
     - Not covered by a bench.
   * - 57
     - The quench bias vq sets the packet, about -1.2% per 10 mV, because fill parks at vq.
     - medium
     - The datasheet gives vq as a level that sets the step. Parking fill at a level derived from the transfer level is the next attempt.
     - Not covered by a bench.
   * - 58
     - The drawn quad gives 20 to 24% less step than its schematic at the same vwl, so trim levels set on the schematic do not hold.
     - medium
     - The trim levels and the bucket come from runs on the extracted column.
     - ``trim_step``, ``trim_range``.
   * - 59
     - With eight pixels lit the window line rises 35.6 mV at tt and 28.4 mV at ss_cold against the 1 mV budget, and eight against one is 1.06% at ss_cold and code 4.
     - low
     - The budget gives way to the eight_against_one row, which should run at the trimmed code.
     - ``eight_against_one`` (open at ff_hot).
   * - 60
     - Sound: the select keeper blocks a photon while the pixel is selected (-0.10 mV against 26.57 mV at ss_cold), at the cost of 4.1% dead time.
     - 
     - 
     - The readout's dead time in the datasheet.
   * - 61
     - Sound: at ff_hot fill's lowest dark level is 0.793 V against a 0.458 V cut-off, and a dark store drifts about 0.47 mV in 100 us.
     - 
     - 
     - ``dark_hold``, ``dark_after_lit``.
   * - 62
     - Sound: a dark store moves -1.1 mV in each window and +0.27 mV while the preset is high, reversibly, so reads must keep a fixed phase outside the windows.
     - 
     - 
     - The benches read with the clock high.
   * - 63
     - Sound: the preset couples about 2.4 mV edges onto the 1 pF transfer line, about 0.3% of the step, constant.
     - 
     - 
     - ``fixed_code_hold``.
   * - 64
     - Sound: after a 1 us supply ramp the transfer level is within 5 mV at 6.8 us and vwl within 1 mV by about 8 us, with no second operating point, so start must wait for the supply.
     - 
     - 
     - ``function_tt``.
   * - 65
     - Sound: photon pairs 50 ns apart at ss_cold change the step by +0.4%, and a clock resting high lets the store move only 0.11 mV in 10 us.
     - 
     - 
     - ``photon_spacing``.
   * - 66
     - Sound: step sigma is 3.26% at tt and code 11 over eight samples.
     - 
     - 
     - ``step_sigma``.
   * - 67
     - Sound, by hand only: transit times of 10 to 20 ps in the pulse path, and headroom at ss_cold for M15, M14, M13 and the transfer level's source.
     - 
     - 
     - ``qs_validity``.
   * - 68
     - Trimmed once at 27 C and 1.8 V, the held code's step leaves 19 to 21 mV over 1.7 to 1.9 V and 0 to 70 C.
     - high
     - Open. The level buffer's mirror is 1:7 and vtransfer 0.45 V.
     - ``held_code_step`` (``make held-code``).
   * - 69
     - Trimmed at ss, 1.9 V, 0 C, every lit pixel's charge lifted vwl through a trial, so a lone pixel stepped above 21 mV.
     - high
     - The 1:7 mirror holds vwl.
     - ``trim_crossing_step`` (``make held-code``).
   * - 70
     - At ff and 0 C the held code's step falls 2.54 mV from 1.7 to 1.9 V (1.70 mV before the 1:7 mirror), through M5's channel charge and M9's gate on vdd.
     - medium
     - Open after four attempts (``doc/notes/pixel-held-code-supply-slope.md``).
     - ``held_code_right_after`` (``make held-code``).
   * - 71
     - A lone pixel lit 35 us after its deselection stepped 21.51 mV at ff_hot: the comparator's kickback offset, -2 to -5.8 mV, aimed each trial up to 3.7% high.
     - high
     - Reference line 43 fF; offset within 0.2 mV.
     - ``lone_late_step`` (``make held-code``).
