# Loop bench lost its transistor figures to the model

The loop bench measures the model's block figures on a second core while the transistor loop runs, for step_error_pct. When that measurement failed (a ratio that no band reaches inside the narrow window at ss or ff), the exception ended the bench after the 4 µs transistor run, and every loop figure of the corner was lost. The model measurement now needs only N = 12, the loop bench's own ratio, and a failure there leaves step_error_pct unmeasured, with its reason in the log, while the transistor figures are still printed.
