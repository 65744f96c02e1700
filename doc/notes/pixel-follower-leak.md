# Follower source leaking through the select switch

## Failure

With both quads extracted and the lower trim range, the flatness bench missed at ff_hot: the 16 steps spread 18.7% about their mean (24 steps 30.0%), against 1.5% at ss_cold and 1.2% at tt. The first step of each pixel after its preload grew with the preload, from 24.0 mV (no preload) to 32.2 mV (21 photons before it).

## Cause

While a pixel is not selected, its follower's source floats, held only by M7 from vdd and by M8's leakage to the column line, which the sink pulls to 0 V when no pixel is selected. The preload drops the store by about 450 mV in 21 windows, which leaves the follower's source above the store and M7 off. M8 (W=1, L=0.15, Vgs=0, about 0.9 V across it) then drains the follower's source by about 1 mV/us at ff_hot, and as it falls M7's gate, most of the store, pulls the store down with it: 13 mV of the store for 106 mV of the follower over the first hold (probe run of the flatness bench at ff_hot, 2026-12-20). The step read after that hold carries the drop. At tt and ss_cold the leakage is small enough that the follower stays put.

Selecting each pixel once after the preload, as the readout does, only moves the error: the follower then relaxes from its selected level over the next hold, and the first steps at tt came out 16 mV instead of 19 mV (13.6% spread).

## Fix

M8 is now W=1, L=1, in the pixel and in the reference follower's always-on copy. Its leakage falls by more than an order of magnitude, and the follower stays where the last read or count left it. In a copy of the extracted flatness run at ff_hot, the spread was 6.1% with M8 at W=0.42, L=0.5 and 3.3% with W=1, L=1 (24 steps 3.0%). The longer switch adds about 10 kOhm to the read path, which settles within the 2 us from select to the sample mark.
