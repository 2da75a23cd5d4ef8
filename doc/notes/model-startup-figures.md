# Model bench: start-up figures of the bias block and the V/I converter

The model's cold start takes the bias block's start-up, the V/I converter's start-up error and its decay, and the charge that the V/I converter gives the filter when track rises, from the corner's own block runs. They are written to the parameter file's `startup` section.

| key | measurement |
|---|---|
| `bias_settle_s` | bias block alone into its diode loads, en stepped at 0.1 µs: time until every output stays within 5 % of its final value, the mean over the last 0.2 µs of a 2 µs run |
| `vi_start_s` | V/I converter driven by the bias block, en stepped, inputs shorted at the detector's common mode (mean at N = 12), output into the filter node held at the N = 12 lock voltage, track high, 20 µs at a 50 ns step limit: the earliest time after en from which the error follows one exponential decay to the end of the run, within 10 % of itself plus 20 pA |
| `vi_error_a` | the output current there, less its value at the operating point with en high, signed as current into the filter |
| `vi_tau_s` | the time constant of that decay |
| `handover_charge_c` | V/I converter on its ideal bias current, settled with track low, track stepped high: charge of the output current less its operating-point value with track high, over 4 µs, signed as charge into the filter |

The fit window must cover at least the last quarter of the run, so a start-up that leaves no exponential tail inside 20 µs is reported as an error rather than as a figure.

| figure (model bench, schematic) | tt | ss | ff |
|---|---|---|---|
| bias_settle_s (ns) | 264 | 299 | 219 |
| vi_start_s (µs) | 7.77 | 8.27 | 7.02 |
| vi_error_a (nA) | -175.8 | -257.7 | -90.7 |
| vi_tau_s (µs) | 2.68 | 3.34 | 2.21 |
| handover_charge_c (fC) | -0.65 | 2.24 | -1.69 |

The runs are `signoff sim signoff/cspll.toml model --corner CORNER --samples 0 -j 1` with `--out build/sim-model-CORNER`. At tt the V/I error peaked near -435 nA 3 µs after en before its own decay set in. The hand-over gives two lobes of about 23 fC each, negative in the first 50 ns and positive over the next microsecond, so the figure is their small difference. In a development run at tt it was -0.71 fC with the present steps, -0.77 fC with a 2 ns step limit and -0.43 fC with reltol = 1e-4, so it is known to about 0.3 fC, about 1 % of either lobe.

## Integration

With trapezoidal integration the held output's current alternated by ±45 nA from one time step to the next after track rose, and the sum of the two lobes came out as noise. Both start-up decks therefore use Gear integration, which leaves a smooth current (1.5 nA 1 µs after the edge, 0.28 nA at 4 µs).

The last time point of a transient can carry the same ringing: the bias run's last point read 5.04 µA against 5.19 µA 0.1 µs earlier. Final values are therefore taken as a mean over the end of the run or from an operating point, never from the last point.

The bias block's operating point and the end of its own start-up differ by 1 % (i_cspd 5.138 µA at the operating point, 5.19 µA 2 µs after en and 5.214 µA after 20 µs at tt). The other block decks take the operating-point currents as before.
