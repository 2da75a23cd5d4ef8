# K_PD as the detector's period mean

The V/I converter passes the detector's output at DC, so the loop gain needs K_PD as the period mean of vs_p − vs_n per radian. The model's detector sets its steered current so that this mean equals K_PD, and the linear loop takes K_PD as the DC gain of its detector term (unit test: the mean over a period with the loop held open is K_PD to within 2 %). The detector block read K_PD 0.5 ns before each window, the low point of the R_D·C_S decay, which lies below the mean by (τ/T)(e^(T/τ) − 1), about 1.24 at tt. Every bandwidth of the model was therefore low by about a quarter.

The linear loop on the committed parameter files with K_PD scaled by 1.24 and the codes of `trim` gives the following (model, bandwidth in MHz and phase margin in degrees).

| corner | N = 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|
| tt | 2.45, 70.8 | 2.37, 71.0 | 2.38, 71.0 | 2.43, 70.8 | 2.50, 70.6 |
| ss | 2.60, 69.4 | 2.64, 69.2 | 2.57, 69.5 | 2.67, 69.1 | 2.69, 69.0 |
| ff | 2.28, 71.4 | 2.30, 71.4 | 2.20, 71.7 | 2.27, 71.4 | 2.20, 71.7 |

Every figure lies inside 2.5 MHz ±20 % and above the 50° of the phase margin row, against 1.68 to 1.95 MHz and 72.1 to 73.3° with K_PD as measured. The scaling is the tt ratio applied at ss and ff as well, and the corners' own period means will come from the detector block.
