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
     - The window opens at clk's falling edge, and every output changes on the rising edge through a kit buffer, 25 ns away. The timing constraint in the controller's flow is not written yet.
     - ``function``. The flow is pending.
