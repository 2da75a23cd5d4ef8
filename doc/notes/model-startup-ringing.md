# V/I start-up that rings out

The model bench at ff stopped with "the error follows no single exponential decay over the last quarter of the run" once the V/I converter had its new start-up. The start-up's boosts and the closing of the pf loop leave a ringing error (-827 nA at 4 µs, +608 nA at 6 µs, -46 nA at 7 µs, +13 nA at 8 µs, -1.3 nA at 9 µs after en), which settles below 1 nA by 10 µs. The exponential fit needs a monotone tail over the last quarter of the 20 µs run, and that tail is now numerical noise of a few pA.

The start-up is now described by its envelope when no single exponential fits: vi_start_s is the last time the error reaches 10 nA, vi_error_a is 10 nA with the error's sign there, and vi_tau_s is the envelope's time constant from 10 nA to the last time it reaches 1 nA. The error must stay under 1 nA over the last quarter of the run, or the block fails. At ff this gives 8.0 µs, -10 nA and 0.54 µs (model-params run of this version), so the model's V/I error at the earliest hand-over, about 13 µs after en, is below 1 pA.
