# Preset settling set by the ladder impedance

A tap of a resistor ladder that draws 20 µA from 1.8 V has a Thevenin resistance of about 21 kΩ at 0.64·vdd, so C1 (150 pF) switched straight onto a tap settles with a time constant of at least 3.1 µs. The first filter did exactly that through transmission gates, and a 60 mV step took 12.6 µs to reach 2 mV at tt and more than 20 µs slow and cold, far beyond the 0.5 µs to 1 mV that the trim needs.

The taps now only drive the gate of a preset buffer, a cascoded single-stage amplifier with C1 as its load and its inverting input, so C1 itself compensates the loop. With 320 µA through its input pair its transconductance is about 2 mS and the time constant on C1 is 60 to 90 ns. The acquisition bench settles C1 and vctrl to 1 mV in 0.16 to 0.29 µs for the 60 mV steps and 0.20 to 0.35 µs for the 120 mV step between the trim taps (tt, ss, ff and slow-cold at 1.71 V, -40 °C), without overshoot. The buffer is powered only while preset is not 00.
