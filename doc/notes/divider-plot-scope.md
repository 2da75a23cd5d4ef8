# Divider bench: vectors vanish when the current plot changes

The state decoding failed with "vector half is not available" after `linearize`, and the same would have hit every figure computed after the second and third `tran`. Each of those commands makes a new current plot, and vectors made with `let` live in the plot that was current when they were made, so constants from an earlier step are not visible.

The bench reads levels with `meas ... find v(node) at=...` on the transient plot itself instead of linearizing, and recomputes the supply level, the threshold and the ratio after each run.
