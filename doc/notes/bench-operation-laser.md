# Operation bench trimmed with no light

## Failure

The first operation run sampled six decisions of 1, trimmed to code 31 and ended the trim at 1452 clocks instead of 1902, so its read marks fell outside the run and the script stopped with an error. An earlier run had failed because the controller's library path reached d_cosim as the literal text `$ROOT`, and ngspice reported that only on standard error.

## Cause

The script gave each SPAD only its own photons after the trim and left out the test laser that `expose` fires during each count. With no counts, every compare found the step below 20 mV. The second fault came from including the controller fragment as it is, where signoff's decks get `$ROOT` written in.

## Fix

Each SPAD's trigger is the larger of its own photons and the laser gated by `expose`, as in the column bench. The script writes the fragment with the project's root into the run folder, and treats any error line on standard output or standard error as a failed run.
