# Comparator latch memory

## Failure

The first comparator drove a cross-coupled NOR latch straight from the StrongARM decision nodes. At tt with 0.7 V inputs, outp kept the state of the previous decision for input differences of 1 mV and also of 10 mV.

## Cause

Each decision node carried the input of one NOR gate, and the load of that input depended on the state the latch held. On the side whose NOR output was high, the series PMOS had an inverted channel at vdd under its gate, while on the other side it did not. The extra capacitance slowed one decision node by a few percent, which was enough to decide the race during regeneration.

## Fix

A small inverter now sits between each decision node and the latch, and the latch is built from NAND gates. Both inverters see the same state at the start of every evaluation, so the decision nodes carry equal loads whatever the latch holds.
