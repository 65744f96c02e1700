# Node2 left below ground after each count

## Failure

With the pixel as first drawn (M1 to M10 only), the first photon after a reset gave a 9.6 mV step and every later photon only 0.3 mV, at vwl 0.19 V and one photon every 50 ns (tt, 27 C). Photons 500 ns apart gave the same result, with a slower quench (vq 0.6 V) too.

## Cause

While the anode recharges, MC2 stays in inversion and drags node2 down with it. M3's gate (node3) follows the anode down through M9, so M3 lets go before MC2 leaves inversion. Node2 ends near -0.3 V (-0.24 to -0.38 V over the corners) and has no path back to ground except M3's subthreshold current, which takes microseconds. The next pulse starts 0.3 V low and barely turns M5 on. A wider M3, a regular-threshold MC2 and a slower quench all left node2 between -0.24 and -0.35 V.

## Fix

A minimum NMOS keeper (M11) from node2 to ground has its gate on the window line. While the window is shut its gate is at vdd and it holds node2 at ground. Inside the window its gate is at vwl and it is off, so it takes no charge from a counted pulse. It also clamps node2 for photons that arrive before the window opens or after it shuts. A keeper with a fixed gate bias was tried first. At about 30 kOhm it cut the node2 peak from 0.91 V to 0.82 V. A poly keeper of 300 kOhm would need about 300 um of res_high_po.

With M11, the first and third photons, 50 ns apart, agree within 2% at every corner (vwl 0.1 to 0.3 V, scratch sweep of the pixel alone with an ideal window line).
