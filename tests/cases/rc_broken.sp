rc deck with a missing model
v1 a 0 1
r1 a b 1k
x1 b 0 no_such_subcircuit
.end
