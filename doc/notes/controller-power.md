# Controller supply current

The controller must draw at most 2 uA from the 1.8 V supply. You can measure it with the gate-level flow in `scripts/controller_power.py`:

```
python3 scripts/controller_power.py --decisions 110101 --microseconds 290
```

The run covers reset, a full trim with the rounding trial and two readout frames.

## Cause

The first version drew 11.62 uW (6.45 uA). Its 8-bit phase counter was a synchronous counter, so count[0] to count[2] were clocked on every 20 MHz edge of every settle and readout slot, and the compare and decode logic behind them toggled on every clock. The clock gate of count[0] to count[2] was enabled on every clock outside idle and saved nothing.

| Part | Power (uW) |
| --- | --- |
| count[0] to count[2] flops | 4.43 |
| logic toggling every clock | 3.16 |
| count_low_gate | 1.35 |
| count[3] to count[7] flops and their gate | 1.50 |
| control gate | 0.63 |
| 22 control flops | 0.53 |

## Fix

The counter is now a ripple counter. Only count[0] is clocked by clk, and each upper bit is clocked by the fall of the bit below. After every restart the upper bits are held cleared for one clock by `count_hold`. The two counter gates are gone, and a single gate on clk feeds four group gates, so each register group is clocked only on the edges where it changes.

Each readout slot is split into five parts that restart the counter, and the two-clock and four-clock phases end on the hold flag rather than on a count. The decode then matches only the counts 7, 37, 39, 159 and 199, and all of them except 37 end in three ones, so the low counter bits drive little logic. The pixel index now advances after slot clock 89 instead of 119, while select and reset are still low, so no output changes.

Every output keeps its clock-by-clock behaviour, and the testbench and the reset test pass unchanged.

## Result

| Version | Power (uW) | Current (uA) |
| --- | --- | --- |
| First version | 11.62 | 6.45 |
| Ripple counter and group gates | 5.27 | 2.93 |

Of the 5.27 uW, the ripple counter flops draw 3.21 uW, the gate on clk 0.60 uW, the group gates 0.18 uW, the other 27 flops 0.38 uW and the logic 0.89 uW.

The 2 uA budget is not met. A bare 8-bit ripple counter built from the same cells and measured with the same flow draws 3.18 uW (1.77 uA), and one latch clock gate on clk adds 0.53 uW, so any design that counts every 20 MHz clock and gates its registers with these cells stays above 2 uA.

## Timing

count[0] now toggles on the fall of clk, and count[1] to count[7] are clocked through kit inverters after the stage below, on whose outputs `flow/constraint.sdc` creates their generated clocks. The release of `count_hold` then has half a clock of recovery and removal against every stage (doc/notes/controller-routed-current.md).
