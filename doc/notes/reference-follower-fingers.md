# Reference follower against the drawn pixel follower

## Failure

With both quads extracted, the offset bench without mismatch gave a mean offset of 8.33 mV at tt, and 7.1 to 9.6 mV at the crossed corners, against 1.1 mV on schematic pixels. The column bench's trim at tt then landed on code 15 with a step of 19.40 mV after trim, 3% low: the trim compares eight steps with the 160 mV between vrst and vref, and the offset took about 8 mV off that span.

## Cause

The pixel's follower M7 is drawn as two fingers of 2 um, and the extraction gives two W=2 devices. The reference follower's M7 was one finger of 4 um. The two followers differ in finger width, which BSIM4 takes for its narrow-width terms, and, as the next failure showed, in the model bin that ngspice picks by the whole width. With the stores at vrst and vref 12 mV apart, col and ref_out were 16.2 mV apart (offset bench at 2 us, tt), so the followers differed by 4.2 mV before any kickback.

## Fix

The reference follower's M7 became W=4 with nf=2, two 2 um fingers like the drawn pixel's. The mean offset without mismatch is then 1.35 mV at tt, 1.17 mV at ss_cold and 1.57 mV at ff_hot (offset bench, `--samples 0`, 2026-12-20). The pixel's schematic still draws M7 as one 4 um finger, so a run with `--schematic`, which CI does not make, carries the old difference between the followers.

## Release drop

### Failure

With the fingers matched, the clean-clone CI run of commit f026e9f missed trim_step at ss_cold (21.05 mV) and ff_hot (21.11 mV), and tt landed at 20.40 mV. At the reset sample mark the drawn pixel's store sat 8.5 mV below vrst at tt (6.5 at ss_cold, 10.2 at ff_hot), and the replica's 12.4 mV below vref (10.3, 14.6). The trim compares eight steps with the span between the two, which was about 4 mV, 2.5%, wider than 160 mV.

### Cause

The drawn store carries its wiring (4.7 fF) and M5's drain, which the replica lacks, so the same native switch's release moves it less.

### Fix

The replica's counter capacitor MC6 is 2 x 2 um instead of 2 x 1 um. In a short deck with one extracted quad, the sink, the comparator and the replica at tt, the replica's drop is 12.28, 9.89, 8.28 and 7.13 mV for MC6 lengths of 1, 1.5, 2 and 2.5 um, and L=2 brings it within 0.5 mV of the store's drop at each corner in the column bench (8.47 against 8.32 mV at tt, 6.50 against 6.95 at ss_cold, 10.20 against 9.80 at ff_hot), where the trim then gives 20.40, 20.12 and 20.36 mV.

## Slow corner at 70 C

### Failure

Every deck with the slow transistors at 70 C stopped before its transient: ngspice's BSIM4 check found a negative saturation velocity in the reference follower's M7, so the held-code and hold benches could not run the ss process at 70 C.

### Cause

ngspice picks the kit's model bin by the whole width, not by the width of a finger, so M7 drawn as W=4 with nf=2 took the bin for 3 to 5 um (nlowvt_model.19). That bin's saturation velocity falls with temperature through its `at` parameter and turns negative above about 60 C with the slow parameters. The pixel's extracted M7 is two W=2 devices in another bin.

### Fix

The reference follower's M7 is two W=2 devices, M7a and M7b, the same as the extracted pixel follower, so both followers share one bin at every corner. The figures above were taken with the W=4 device.
