# Where the loop bench's preparatory runs spend their time

A 60 ns run of the whole cspll deck was thought to be mostly loading. Timed on one core at tt, loading the deck and a 2 ns run take 4.3 s, a reset and a second 2 ns run add about 2.5 s, and a 60 ns run from the ring's latched state takes 34 s. The preparatory runs are therefore dominated by the transient itself, and sharing one ngspice load among them would save about 4 s a run. They are left as separate runs.
