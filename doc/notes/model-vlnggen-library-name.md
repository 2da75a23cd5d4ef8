# vlnggen writes a hidden library for SystemVerilog sources

`ngspice vlnggen` names its library after the first argument that ends in `.v`. Given only `.sv` files it wrote `.so` and `_obj_dir`, and it exits with status 0 even when Verilator or g++ fails.

The make fragment links the wrapper in as `cspll_ctrl_cosim.v` (Verilator reads it as SystemVerilog all the same), finds the logic with `-y` and `+libext+.sv`, removes the old library first and fails when the new one is missing.
