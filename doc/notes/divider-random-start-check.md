# Divider bench: random-start check reported a failure that was not there

The random-start run printed `random_start_ok = 0` although the waveforms showed a first period of 15 cycles and exact ÷12 after it. The clock-period measure asked for the 80th rising edge, which lies beyond the end of the 130 ns run, and the ratio test then compared the divided period with `2*ratio*60` instead of converting the 60-period clock measure to one period.

The clock is measured from the 10th to the 70th rising edge in every run, and the check is `abs(60*div_period/clk_period - 2*ratio) lt 0.5`.
