# Window line beside the drawn bucket

## Failure

The first drawing of the quad for the third pixel gave a step of 17.40 mV at tt in the quad bench (vwl 0.11 V), against 20.60 mV for the schematic pixel. quad_step_match still passed at 0.003%, because the four pixels extracted alike.

## Cause

Win shared the middle channel's third track with the anode, directly below the bucket's track, and M14's gate stub on win crossed the fill track. The extraction gave 0.55 fF from bucket to win and 0.26 fF from fill to win. When the window shuts, win rises by about 1.7 V and pushes that charge into the bucket and fill just before M14 joins them and M13 refills both to the cut-off, so the store gives up less charge for each photon. Removing every capacitor on the bucket, or every capacitor on fill, from one pixel of the extracted netlist raised that pixel's step by 2.9 mV and 2.6 mV.

## Fix

A vss track now lies between win and the bucket and fill wiring, and win shares a track with node3 further from the upper row. With that change alone, bucket to win fell to 0.28 fF, most of it from M5's own source and drain contacts and M14's gate stub, fill to win fell to 0.06 fF, and the step at tt rose to 20.40 mV.

In the present drawing the bucket and fill are joined by metal1 bars across their contacts in the upper row (quad-fill-bar.md), so the node2, anode and vss tracks all lie between them and win. Bucket to win is 0.19 fF, nearly all of it from M5's source and drain contacts, which run side by side for 4 um, and from M14's gate stub. Fill to win is 0.005 fF.
