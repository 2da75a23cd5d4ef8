# Logic: fixed steering gain at a high steering rate

With the steering rate 1.8 times its nominal value (steering current or C1 off), a fixed push gain overshot on every push. The 32-cycle error ran 58, −50, 43, −37, 33 and so on, falling by only about a seventh a push, and the loop had not handed over after 40 µs.

The gain is now halved after a push that overshoots by more than half its error and raised by half after one that falls short by more than half, judged only on errors of 4 counts or more. The testbench locks at 0.4 to 2.5 times the nominal rate within 26.6 µs.
