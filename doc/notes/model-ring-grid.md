# Model bench ring table over the wide window

The model bench measured the ring's frequency on a vctrl grid spanning the wide window plus 20 mV. At 0.73 V (tt) band 0 ran too slowly to give seven rising edges in its measurement time, and the bench stopped. Acquisition and lock run inside the narrow window, so the grid now spans the narrow window plus 20 mV, and a ratio that no band reaches inside it is reported as such.
