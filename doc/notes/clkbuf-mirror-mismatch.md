# Mirror load sets the duty spread

In the first version of the pfet-pair receiver, the mirror load used nfets w=2 l=0.3 and the input nfets were dummies. The mirror then set most of the spread: a 10 mV shift on one mirror device moved the duty by about 0.5 %, because the small mirror works at a low overdrive and the shift changes its current by more than ten percent. Over 30 mismatch samples at tt (buffer bench, schematic) the sigma was 0.66 %.

The mirror devices are now l=0.5, which gives them more overdrive and more area, and each input nfet now pulls down its own drain node. This brought sigma to 0.58 %. Widening the mirror to w=1.5 and the tail to w=6 brought it to 0.37 %. The input nfets also set how the duty moves with vreg. On the output side the nfet speeds the falling edge, and on the diode side it turns the mirror off sooner. With a w=1 l=0.5 mirror, the output-side nfet alone moved the duty by +2.7 points over vreg 0.95 to 1.35 V at tt, and the diode-side one alone by -3.3 points. In the final circuit the change is 1.2 points.
