# Sink current moved with the finger width

## Failure

The sinks were split into two W=0.5 L=8 fingers each so that they could be drawn A B B A. With the bias diode still one W=1 L=8 device, a column sink carried 0.485 uA at tt (27 C), 0.427 uA at ss (0 C) and 0.545 uA at ff (70 C) from 0.5 uA of ibias, with its drain at 0.8 V.

## Cause

The SKY130 models give a W=0.5 device its own threshold and corner shift, so two of them in parallel are not one W=1 device. The mirror ratio then depends on the process corner, by 14% at ss.

## Fix

The diode (MN1) and the leg to pbias (MN2) in the bias cell are split into the same W=0.5 L=8 fingers. The mirror is then made of equal units, and each sink carries 0.500 to 0.501 uA at all three corners.
