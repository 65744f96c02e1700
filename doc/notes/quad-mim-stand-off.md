# Stand-off of the MIM's top plate

## Failure

The top plate of C16 reaches the bucket through a via stack from the bucket bar up to metal4 and a metal4 strap into the capm. In the extracted quad the two add 0.40 fF to the bucket, whose wiring is 0.99 fF in all. About 0.15 fF of it is the strap's coupling to the metal3 bottom plate, which lies under the strap for the plate's 0.14 um margin and the contact's 0.08 um inset. When C17 on fill was drawn as a 1 um MIM in the same way, its stack and strap added 0.43 fF to fill, about 1 mV of the step at tt.

## Cause

Magic's full rules want 1.34 um between a capm and any metal3 that does not surround it (capm.11), and the KLayout deck wants 1.2 um between other metal3 and the bottom plate's 0.14 um margin (capm.2b_a). The stack's metal3 pad, which must hold 0.24 um2 (met3.6), therefore stands 1.34 um off the capm, and the strap runs about 2 um from the via3 to the capm contact.

## Fix

The strap cannot be shorter, so the rest is kept small. The stack stands on the bar, whose metal1 is there anyway, and its metal3 pad runs away from the capm. The capm sits above the upper row over the contact that takes the top plate (M5's drain for C16), with its contact 0.08 um inside the edge that faces the stack. The bottom plate is tapped on the nearest vss contact that no capm covers, MC6's left one, because via2 must clear a capm by 0.1 um.

On the bucket the stand-off does no harm, because the bucket's wiring raises the step (quad-fill-bar.md). A MIM on fill would pay the same 0.4 fF.
