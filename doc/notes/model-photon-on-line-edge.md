# Photon on the window line's opening edge

## Failure

With its photon seed set to 6 and the model's noise seed to 45, the logic bench read 12.541 counts on pixel 5 where the photons sent gave 13.321. With seeds 4 and 31 it read 12.102 counts on pixel 2 against 13.287. The committed seeds passed.

## Cause

A photon on pixel 5 arrived at 139850.136 ns, in the same picosecond as the line's opening edge (the window rose at 139850 ns and the line opens 0.136 ns later). The pixel still saw its line shut, so it took the path for a photon between windows. That path takes a following window only if the line opened after the photon, strictly, so the window that opened in the same time step was missed and the photon took the previous window, with a share of 0. The bench's own profile gives it 0.993 of a step. Photon times are drawn in 1 ps steps over the 50 ns period, so about one photon in 50,000 lands on an edge.

## Fix

`model/pixel.sv` takes a following window that opens at or after the photon. Runs of the bench with the photon seed set to each of 1 to 12 (and the noise seed to 7 times it plus 3) then gave failures = 0, with a worst read error of 0.27 counts, and every trim ended on an accepted code.
