# Off current unreadable from the transient

The first bias bench took the current with en low as the average supply current late in the transient. With trap integration the supply current rang from point to point at about ±1.5 µA while the devices drew picoamps, so the average came out at a few nA and depended on the window.

The bench now takes i_off_na from an operating point with en low before the transient: 0.08 nA at tt and ff and 1.1 nA at ss.
