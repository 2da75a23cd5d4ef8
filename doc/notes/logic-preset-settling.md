# Acquisition with the measured preset

With the measured model parameters the logic bench locked within 30 µs in only 2 of its 9 cold starts. The parameters give a preset that settles a 60 mV step to 1 mV in 15.3 µs at tt, 19.9 µs at ss and 11.6 µs at ff, while the sequencer waits PRESET_SETTLE (25 cycles, 0.5 µs) after each preset change. From a cold start at tt vctrl reached mid-window only about 10 µs after en, so the band search ran on a rising vctrl and chose band 0 at N = 12, where a settled preset gives band 6, the trim counts were taken on a moving vctrl (rd 0 to 3), and steering began far from the target. At ff three band steps followed and acquisition failed with code 7.

With preset.settle_s set to 0.5 µs in scratch copies of the three parameter files, every cold start locked, in 20.1 to 29.7 µs, and the other cases passed except the two drift cases and `band_edge`. The fix is the preset buffer (1 mV in 0.5 µs) of the second design review, not a longer wait: four settling waits of 16 µs alone exceed the 30 µs lock time. It is not built.
