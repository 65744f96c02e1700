# Window driver supply current

## Cause

The window driver must hold `win` within 1 mV of its open level while eight pixels each draw 5 uA for 0.3 ns. The final NMOS (MN4 in `window_driver`) therefore needs about 13 Ohm, which takes 72 um of `nfet_01v8_lvt` at minimum length. Its gate, the 16 um output PMOS and the predriver are charged from vdd in every window. The line (45 fF) and the drains of the output pair, about 95 fF together, also swing from vwl to vdd. At 20 MHz, tt and vwl = 0.38 V the driver draws about 8.3 uA from vdd, against the 1.5 uA allowed for the window line in the plan. About 2.9 uA of it reaches vwl.

| Part of the driver | Current at tt, 20 MHz |
|---|---|
| Enable NAND | 1.0 uA |
| Predriver, mostly the output gates | 4.4 uA |
| Output stage, line and drains | 2.9 uA (all of it into vwl) |

## Fix in the cells

The OTA in `level_buffer` has a 1:3 NMOS mirror, so its input pair is balanced when it sinks about 3 uA from vwl. With a 1:1 mirror the 3 uA tail would have to sink 2.9 uA, which leaves the input pair almost fully switched and vwl tens of millivolts above the tap (31 mV was measured with a 1:2 mirror). With windows running vwl now sits within 21 mV of the tap at every corner, and a 45 pF MIM capacitor keeps the step at each window opening between 2.3 and 4.2 mV.

## Still open

With the 1 mV rule the column cannot meet the 12 uA supply row, because the other blocks are budgeted at about 7.9 uA. A smaller MN4 trades the `win` rise for current, as the table shows (tt, vwl = 0.35 V, resistive rise only, add about 0.26 mV for the charge that reaches the 45 pF capacitor). The figures were taken with an earlier, slightly smaller predriver.

| MN4 width | `win` rise, eight pixels | Driver current |
|---|---|---|
| 64 um | 0.63 mV | 7.5 uA |
| 48 um | 0.87 mV | 6.5 uA |
| 32 um | 1.32 mV | 5.5 uA |
| 24 um | 1.76 mV | 5.0 uA |
| 16 um | 2.64 mV | 4.4 uA |

You can change MN4's width and finger count in `xschem/window_driver.sch` alone. The predriver and the PMOS then have margin to spare, and the `win` edges stay under 100 ps.
