# vi: start-up boosts drawing current with en low

The start-up timer holds su high while there is no bias, so that every boost is ready when the bias arrives. In the first version the pull-down of pf was enabled by su alone. With en low it pulled pf down, the pmos units and the follower turned on, and the V/I converter drew 21 uA at tt, 14 uA at ss and 35 uA at ff (operating point with the bias input open, scratch run on the schematic).

Each boost now has a device gated by ibias in series, which is off while there is no bias. In the same run the V/I converter draws 0.8 nA at tt, 12.6 nA at ss and 0.3 nA at ff. The earlier start-up, which lifted ibias whenever it was low, drew 3.8 uA at tt in that run.
