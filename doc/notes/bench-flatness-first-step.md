# Flatness bench counted the reset release as a step

## Failure

The first flatness run gave a spread of 54% at tt (49% at ss_cold, 61% at ff_hot), with a first step of 31.5 mV against about 20 mV for the others.

## Cause

The read before the first photon fell 6 ns after the start of the run, while the pixel was still held in reset. The first step then also held the reset release of about 10 mV.

## Fix

The first photon comes one cycle later, at 120 us, so that the read before it follows a whole hold after the release. Scored from the same traces without the first step, the spread of the first 16 steps was 2.6% at tt, 3.8% at ss_cold and 2.9% at ff_hot.
