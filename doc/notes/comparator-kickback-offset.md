# Lone pixel late in the frame

## Failure

A pixel is reset in its readout slot and then counts alone for the rest of the 100 us frame. The lone_late_step row of `benches/held_code.toml` trims with the controller at the corner itself, with every pixel lit in each trial, resets pixel 0 with select on for 40 clocks after the release, lights it alone at mid-window in eight windows from 35 us after its deselection, and reads the store with select on before the deselection and 40 clocks after the reselection. On the circuit of commit 7ecd6d8 it stepped above 21 mV at two corners:

| Corner | Code | Step, mV |
|---|---|---|
| tt | 12 | 20.92 |
| ss_cold | 3 | 20.51 |
| ff_hot | 27 | 21.51 |
| ss, 1.9 V, 0 C, high R and C | 9 | 21.24 |

## Cause

Three terms add, and the trim sees only part of them.

- The comparator's mean offset with the follower pair was -3.9 mV at tt, -5.8 mV at ff_hot, -3.9 mV at ss, 1.9 V, 0 C and -2.0 mV at ss_cold (the offset deck without mismatch, 1 mV decisions). Each trial then aimed at (160 mV - offset) / 8, up to 3.7% above 20 mV. With equal follower gates the column and reference lines differ by only 0.6 mV. The rest is the StrongARM's kickback through its 140 um input pair into two lines driven by source followers: one fF more on the reference line moves the offset by 0.6 to 1.4 mV. The reference line carried 47.2 fF, twice the extracted column wire, but the kickback sees the column line's whole load.
- A trial lights every pixel, and their buckets' charge lifts vwl through the count. A pixel lit alone steps about 2% more than one among eight lit.
- While a pixel is deselected its store rises as the follower's floating source charges, so a photon tens of microseconds after the deselection steps about 2% more than one right after it.

## Attempts

The figures are the lone_late_step row, `signoff sim benches/held_code.toml late`, at the code that the controller trims at each corner.

| Attempt | tt | ss_cold | ff_hot | ss, 1.9 V, 0 C |
|---|---|---|---|---|
| 1. Reference line 43 fF (kept) | code 11: 20.45 | code 3: 20.51 | code 22: 20.42 | code 8: 20.70 |
| 2. As 1, and the controller selects the other seven pixels while a trial counts, so that their select keepers stop them loading vwl | code 9: 19.51 | code 1: 19.42 | code 20: 19.85 | code 5: 19.14 |

With 43 fF the mean offset is +0.06 mV at tt, -0.01 at ss_cold, +0.15 at ff_hot and +0.06 at ss, 1.9 V, 0 C. Attempt 2 was meant to make a trial count as a lone pixel does, but every trimmed code fell by two or three, to code 1 at ss_cold next to the end of the range, and the late step fell to 19.14 mV at ss, 1.9 V, 0 C, 7.5% below attempt 1's, where the 2% of vwl's lift was expected. The trial with seven pixels selected thus saw a larger step than a lone pixel's, for a cause not pursued. It was left out.

## Status

The row holds with attempt 1 (`make held-code` on commit 15e3b5a). The lone_early_step row, added with it, lights the pixel from the first window after its deselection and gives 20.12 mV at tt, 20.13 at ss_cold, 20.07 at ff_hot and 20.34 at ss, 1.9 V, 0 C (commit 6934063), so the store's rise after deselection still adds 1.6 to 1.9% late in the frame. The offset bench's ramp was centred on the old mean, and the first CI run after the change lost a sample beyond its end; the ramp now spans 10 mV either side of vref (`doc/notes/bench-signoff-time.md`). The kickback still sets the offset at about 1 mV a fF of either line, so the reference line must be drawn to the column line's load when the column is drawn.
