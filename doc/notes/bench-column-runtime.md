# Column bench runtime

## Failure

The column bench, which powers up, trims and reads two frames (286 us), ran out of its 20 minutes at tt. A 10 us slice of it took 150 s.

## Cause

Every 50 ns period costs about 150 time points, 125 of them around the window edges and the clock edge that coincides with them, and about 460 devices were evaluated at each point. Kit buffers made 44% of the devices, nine of them on input pins that feed only the co-simulated controller.

## Fix

The input pins go straight to the controller's bridges, and the 25 controller outputs use sky130_fd_sc_hd__buf_1 (four devices) in place of buf_2. Transient benches use KLU, which halved the time of a 2 us slice (27 s to 15 s). The gate, flatness, mismatch and offset benches no longer trim. They run at code 21, which lies within a few codes of the trimmed code at every corner (see the code sweep), so only the column and operation benches, which need the trim, are long. Their limit is 60 minutes. At tt the column bench takes 31 minutes and the operation bench about 29.
