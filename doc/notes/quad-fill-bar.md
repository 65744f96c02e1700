# Fill and bucket on bars in the upper row

## Failure

With fill on the top track of the middle channel, as the other nets are, the drawing of the present pixel gave 1.01 fF of wiring on fill, and the quad bench gave 16.37 mV at tt against 22.11 mV for the schematic.

## Cause

Every fill contact reached the track through an li stub 0.65 um long, and the track ran past M15's vq contact. Removing the wiring capacitors of one net from one pixel of the extracted quad shows what each costs:

| Net | Change of the step at tt | Change of the step at ss_cold |
|---|---|---|
| Fill | 2.3 mV lower for each fF | 2.4 mV lower for each fF |
| Bucket | 0.75 mV higher for each fF | 0.97 mV higher for each fF |
| Store, 6.5 fF | 1.1 mV lower | 1.0 mV lower |

## Fix

The bucket and fill no longer use tracks. A metal1 bar runs across each net's own contacts, 0.21 um above the upper row's bottom, which is the middle of its narrowest contact, and C16's via stack stands on the bucket bar. M14, MC17 and M13 also share one diffusion on fill, so fill has three contacts instead of five and a bar of 2.7 um. The right device of a shared pair must be at least as wide as the left one, and its diffusion starts 0.075 um clear of the left one's gate, so that the step from 0.42 um to M13's 1 um stays off the poly.

| Drawing | Fill wiring (fF) | Step at tt (mV) | Step at tt, MC17's junction corrected (mV) |
|---|---|---|---|
| Fill on a track | 1.01 | 16.37 | 19.26 |
| Fill on a bar | 0.76 | 17.22 | 20.12 |
| Bar and shared diffusion | 0.59 | 19.60 | 21.83 |

The shared diffusion gains more than its wiring alone, because it also takes two contacts' worth of junction off fill, and in the extraction as signoff writes it, it shrinks the diffusion that Magic writes on MC17 (quad-mos-capacitor-junctions.md).
