# vi: filter-node error spread after the start-up rework

Thirty mismatch samples at ff of a copy of the vi bench cut to its first operating point (inputs shorted, out at mid-window) give a standard deviation of the output current error of 4.07 nA with the buffered gate line and the follower loop, against 3.03 nA with the first start-up. With 37 unconnected devices added ahead of the others, which changes every sample's draw, the two designs give 3.41 and 2.73 nA. Pooled, that is about 3.7 nA against 2.9 nA, above the specification's 3 nA sigma at the filter node.

The cause is not found. With the same draws, the spread stays between 4.06 and 4.22 nA when the buffer is bypassed (ng tied to ibias), when the reference cascode is put back on vcasp, and when xp0k is bypassed. The matched units themselves are unchanged.
