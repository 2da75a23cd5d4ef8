# vi: operating point needing gmin stepping

The first version with the reference diode closed through the follower took the nmos cascode gate vcasn from pf itself (one diode above pf, fed by a pmos unit on pf). The reference's own cascode xp0k then closed a second path around the loop, from pf through vcasn to pfd. ngspice found the operating points of the vi bench only after dynamic and true gmin stepping and often source stepping. The vi bench took 9.8 s of CPU at tt and 31.5 s at ff, against 5.6 s at tt with the first start-up, and 2 min 21 s at ff once the output sweep was added.

vcasn comes again from the replica pr (one pmos unit diode with two nmos units), and the pmos unit that feeds its diode now has its gate on pr as well, so vcasn no longer depends on pf. An operating point of the V/I converter alone still leaves plain Newton for one pass of dynamic gmin stepping at tt, ss and ff, because of its two high-gain loops, but no longer needs true gmin or source stepping (scratch runs). While su is high, pr is tied to pf, so it is near its level when su falls.
