# vi: slow bias settling from the large unit gates

The matched nmos and pmos units put about 25 pF on the ibias node and on the fold gate pf. The 2 uA from the bias block needed some 20 us to charge ibias, and pf then came down from vdd only with the 1.5 uA of the reference branch. A first version with a constant-gm core drove pf from a single unit diode; its small-signal time constant was about 18 us, and after its start-up pulse pf took over 60 us to settle.

The core is gone: the units copy the ibias diode directly, and the pmos reference branch (six units, a diode through its cascode) drives pf. A start-up lifts ibias while it is below about 0.75 V and pulls pf down while pf is above its working level; both release on their own. The error at out still needs 22 us at tt and 30 us at ss after ibias reaches 2 uA to fall below 3 nA (vi_start bench, settle_us), set by the units' gate capacitance against the diodes' gm.
