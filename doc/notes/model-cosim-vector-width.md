# Co-simulated outputs wider than 32 bits

With reg_rdata added to the wrapper's output vector (37 bits), the band code in the model followed the register read data: band[3:0] carried reg_rdata[4:1]. The shim that `ngspice vlnggen` compiles tests each output bit with `value & (1 << i)`, an int mask, so bits 32 and above alias onto bits 0 to 4. Verilator keeps the vector in 64 bits and nothing warns.

The output vector is now 30 bits. tp and n, which no analog block of the model uses, left it and are read through the register port.
