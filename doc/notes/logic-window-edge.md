# Logic: hand-over outside the narrow window

With the narrow window set to ±30 mV in the logic testbench, pushes sized for the target carried vctrl past the window edge. By the time the flag was read the error had shrunk to a count or two, so the band step at the edge never came and the loop handed over outside the window. A case built to need three band steps locked after one, with vctrl 81 mV above mid-window.

The hand-over and the move to 128-cycle counts now need both flags low. A flag that the error does not pull vctrl back from (win_hi with the ring slow or on target, win_lo with it fast or on target) steps the band even when the error is small.
