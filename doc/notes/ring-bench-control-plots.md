# Bench vectors lost between transient runs

In the ring_vctrl deck, vectors created with let after the first tran (a loop counter, the gain table) were reported as invalid after the next tran: each analysis opens a new current plot, and a vector created in the previous one is no longer found. Measurements printed by meas also appeared as extra figures in the sign-off output.

Every vector the loops carry across runs is created before the first analysis, in the constant plot, which all later plots can see. Each meas is redirected to /dev/null so that the decks print only their own figures, and each measured name is set to zero before its meas so that a failed meas leaves zero rather than the previous run's value.
