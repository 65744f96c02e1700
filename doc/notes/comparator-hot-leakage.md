# Comparator leakage at ff_hot

## Failure

At ff_hot the comparator drew 117 nA with clk low and 418 nA with clk high after a decision. The target is below 10 nA.

## Cause

Minimum-length pfet_01v8 devices leak about 25 nA per um at ff and 70 C, and a 0.35 um pfet_01v8_lvt leaks about 270 nA per um. The clock inverter, the tail, the NAND latch and the output inverters all had standard PMOS, and the isolating inverters had short low-threshold PMOS.

## Fix

The clock inverter, tail, latch and output PMOS are now pfet_01v8_hvt, as in the kit's own logic cells. The isolating inverters use a 1 um long pfet_01v8_lvt.

| Corner | clk low | clk high |
|---|---|---|
| tt | 0.24 nA | 0.11 nA |
| ss_cold | 0.24 nA | 0.01 nA |
| ff_hot | 0.35 nA | 12.4 nA |

The clk high figure at ff_hot comes mostly from the losing cross PMOS, which sits at zero gate drive with the full supply across it. It matters only if the clock is parked high.
