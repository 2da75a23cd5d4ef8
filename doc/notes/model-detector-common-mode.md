# Model bench: the detector's common mode rings about its end

With the revised ring, the model bench stopped at tt and ss on "samples do not follow a single geometric approach". The K_PD fit was not the cause: the window-to-window difference of the two lags still followed A + B·q^n (q = 0.65 at N = 10). The common-mode drop of vs_p and vs_n below vdd, which only sets the V/I converter's bias point for its ac run, rose from 67 to 95.4 mV over five windows and then fell back by 0.3 mV, so no single geometric approach fitted it within 0.5 % of its size.

The drop is now taken from the geometric limit where that fits, and otherwise from the mean of its last three samples when they lie within 2 mV, a small error against the V/I converter's input range. A spread wider than 2 mV still stops the bench. The model bench then completes at tt, ss and ff on the revised ring (model-params runs).
