# Preset buffer supply current when off

Off, the buffer drew 0.6 µA at ff, 125 °C and 1.71 V: the low-threshold mirror leaked from vdd into the output node, and the minimum-length preset decode gates leaked about 0.1 µA each. A pfet_01v8 header at l = 0.25 (w = 80, about 20 mV of drop when on) now sits above the mirror, the mirror gate floats with the header's drain instead of being pulled to vdd, and the decode gates are at l = 0.25. What remains is the tail device's leak, fed by the follower that holds the tail while off: 12 nA at ss and 15 nA at ff, 125 °C and 1.71 V, and below 0.3 nA at 27 °C and colder (lpf bench).
