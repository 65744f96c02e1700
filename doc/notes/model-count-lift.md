# Window level lifted by the counts

## Failure

The first model bench fitted the step against the window level from single photons, one pixel a window, and compared the model with the transistors where all eight pixels count in eight windows after a reset, as in the trim. At tt the model's step was 3.6% high at code 8, 3.4% at code 16 and 1.5% at code 24 (13.705, 19.806 and 26.356 mV from the transistors).

## Cause

Each count pushes the charge that M5 passes onto the window line, and the level buffer takes it back with a time constant near 1.3 us, 26 clocks. In a trial the 64 counts of eight windows therefore lift vwl by about 3 mV before the buffer recovers, and the later counts see a higher vwl and a smaller step. The staircase of the fit run (12 photons in one pixel) lifts vwl by 50 uV a count at tt, which the drift term had absorbed as a count effect of the store.

## Fix

The level buffer's model adds LEVEL_LIFT_MV for every counted photon, times its share, and takes it back along its own time constant. The fit takes the lift from vwl before each staircase photon, less what is left of the settling after the code change before it, and then takes the drift from the staircase's steps scaled back to the first photon's level. With the lift in the model the error at tt fell to 2.0, 1.8 and 0.3%. What is left is the simultaneous counts' rise of the line inside a window (pending row window-line), which the single-pixel fit runs do not see.
