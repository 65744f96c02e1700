# Dark hold of a deselected store

## Failure

The model bench first read the dark pixel's store while it was deselected, and its store rose from 1.53 V to 1.58 V over 25 us at tt. Read as a count would see it (selected through its reset, read, deselected, selected again and read 0.7 us later), the store came back 2.4 mV higher after 26 us, a droop of -0.09 mV/us at tt and ss_cold. Over the readout's 100 us that is 0.45 of a count, but the operation bench's reads at tt lie within 0.12 of a count of the photons sent.

## Cause

While a pixel is deselected, M7's source floats and creeps up, and the store follows it through M7's gate. Selecting the pixel again takes most of that back, but not all of it, and the part that stays grows fastest just after the pixel is deselected. A rate taken from a short hold therefore overstates the change over 100 us. Holding the column line with another pixel for a third of the hold, as the readout does, gave the same figure, so the column's state was not the cause.

## Fix

The fit run reads the dark pixel as the readout does: selected through its reset, read 2 us after the release, deselected, then selected again 98 us later and read 2 us after that. The windows stop after the fit run's last photon, as the flatness bench's do through its holds. The droop is the difference of the two reads over 100 us. At tt the store then reads 1.68 mV higher after 100 us (-0.0168 mV/us), 1.51 mV at ss_cold and 0.81 mV at ff_hot, 0.04 to 0.08 of a count (model bench, `signoff sim signoff/ingate.toml model --corner tt,ss_cold,ff_hot`, on the design of commit 3018b01).

## Windows running

Operation never stops the windows, and the bucket pixel's preset and refill run with the clock, so the fit now holds the dark pixel with the windows and the clock running, across the fit's photons in the other pixels. A 100 us hold with the windows running costs 12 CPU-minutes at tt (717 s for the whole run), more than the model bench may take, so the hold lasts 20 us and the rate is the change over those 20 us. At tt the store came back 0.261 mV higher after 20 us (-0.0131 mV/us) and 0.287 mV higher after 100 us in a run with the longer hold. The change is almost all made in the first 20 us, so the 20 us rate puts 1.31 mV on a 100 us hold, about 1 mV or 0.05 of a count more than the transistors give.
