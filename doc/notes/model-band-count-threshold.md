# Band search of the logic and the trim at a count threshold

The model bench takes its loop figures at the codes that the co-simulated logic chose, and compares them with `trim`. On the committed tt file with a start-up section added, the cold start at N = 11 ended in band 8 with rd 10, where the trim gave band 7 with rd 8. Both lock inside the narrow window, and the loop at band 8 has 1.79 MHz and 73.3° (band 7 gives 1.77 MHz and 73.3°, model).

The band search keeps a bit when the 16-cycle count of the ring at the mid tap reaches 16·N. Band 8 runs at 549.5 MHz there, which is 175.84 cycles in 16 reference periods against 176. The capture sees 175 or 176 edges in that span depending on the ring's phase at the first capture. The trim took the floor and dropped the bit, while the logic counted 176 and kept band 8. The bench failed at tt on that run (model bench at tt with the filter fault applied, which changes no count of the search).

The trim now follows both outcomes of every search count within one cycle of its threshold and lists the other outcomes' codes as alternatives. The logic's codes are compared with the outcome in the logic's band, so band 8 with rd 10 is the trim's alternative exactly. On the committed files the search passes that close at tt for N = 11 (band 8 against 7) and at ff for N = 13 (band 12 against 13), and at no other corner or ratio.
