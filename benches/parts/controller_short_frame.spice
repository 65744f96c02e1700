* controller library, slots of 100 clocks

.model controller d_cosim simulation="$ROOT/build/cosim/controller_short_frame.so" delay=10p
