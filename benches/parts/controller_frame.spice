* controller library, slots of 250 clocks

.model controller d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=10p
