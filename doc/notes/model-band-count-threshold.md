# Band search of the logic and the trim at a count threshold

The model bench takes its loop figures at the codes that the co-simulated logic chose, and fails when the band differs from the trim's. On the committed tt file with a start-up section added, the cold start at N = 11 ended in band 8 with rd 10, where `trim` gives band 7 with rd 8. Both lock inside the narrow window, and the loop at band 8 has 1.79 MHz and 73.3° (the trim's band gives 1.77 MHz and 73.3°).

The band search keeps a bit when the 16-cycle count of the ring at the mid tap reaches 16·N. Band 8 runs at 549.5 MHz there, which is 175.84 cycles in 16 reference periods against 176. The number of ring edges that the capture sees in 16 periods is 175 or 176 depending on the ring's phase at the first capture, and `trim` takes the floor, so the trim drops that bit and ends in the faster band 7 while the logic counted 176 and kept band 8. At ff the search passes within 0.77 of a threshold at N = 13, and the same can happen there.

No fix is applied, and the bench fails at tt for N = 11. The check can be kept exact where the search is clear of its thresholds, and a trim that also follows the other outcome of a count within one cycle of its threshold would accept either band there with the rd that goes with it. The bench's message gives the distance to the threshold when it sees a different band.
