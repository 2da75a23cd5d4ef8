# Divider bench: disabled current averaged under a running clock

Averaging the supply current over 60 clock periods after enable fell gave 37 nA at tt and -42 nA at ff. The divider is static while disabled, and what remains under a running clock is the coupling charge of the clock input gate, whose net over whole periods is zero; at the tens-of-nanoampere level the average is set by the integration error of those spikes, hence the impossible negative value.

The leakage is now taken from an operating point with en and clk low (`i_off_na`), which is the static reset state itself; the transient still runs the clock for the 200 ns of the reset check.
