rc step for the shared-library runner
v1 a 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 a b 1k
c1 b 0 1p
.end
