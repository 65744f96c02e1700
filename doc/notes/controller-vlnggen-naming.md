# Controller co-simulation library name

## Cause

The `vlnggen` script names the shared library after the first source file whose name ends in `.v`. The controller sources end in `.sv`, so when they are passed directly the script finds no name and writes a hidden library called `.so` next to an object folder called `_obj_dir`. The `d_cosim` model then cannot find `controller_cosim.so`.

## Fix

The recipe in `rtl/cosim.mk` writes a two-line stub, `build/cosim/controller_cosim.v`, that includes `controller.sv` and `controller_cosim.sv`, and passes only the stub to `vlnggen` with `-I` pointing at `rtl`. The library is then named `build/cosim/controller_cosim.so`. The recipe removes the old library first and checks that a new one was written, because `ngspice` exits with status 0 even when Verilator fails.
