# keep the ripple inverters

# repair_clock_inverters puts a copy of each clock inverter at each load and
# deletes the original, which would leave a stage's generated clock on a
# deleted pin and crash the tree builder.
set_dont_touch [get_cells -hierarchical *.clock_inverter.inverter]
