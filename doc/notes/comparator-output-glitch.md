# Comparator output glitch

## Failure

With the first isolating inverters (W/L of 1/0.15 and 0.5/0.15), ff_hot gave a full-swing glitch on the output that should have held its level when two decisions in a row went the same way.

## Cause

During regeneration both decision nodes rise together before the losing node is pulled back. At ff_hot their common level reached 0.99 V, while the inverters switched at 0.93 V. Both inverters fired, so the NAND latch briefly drove both outputs to the same level.

## Fix

The inverters now use a long low-threshold PMOS (1/1) and a weak NMOS (0.42/4), which switch at 0.94 V (ss_cold), 1.06 V (tt) and 1.19 V (ff_hot). The NMOS cross pair was made stronger (16/0.5) so that the losing node peaks at 0.76 V or less. Keep at least 0.2 V between the two if you resize either part.
