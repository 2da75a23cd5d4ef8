# Detector bench mismatch samples ran the whole bench

Each of the 30 mismatch samples of the detector bench ran the band searches, the gain runs at N = 10, 12 and 14 and the k sweep over 32 rd codes, although the sampled row needs only the offset at N = 12. One sample took 6 to 11 minutes on a loaded machine, which would put the sign-off near an hour. The deck now reads the kit's mismatch switch through .csparam and, in a sample, runs the RC timer, the band search and the offset runs at N = 12 only.
