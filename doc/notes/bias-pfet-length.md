# Long narrow PMOS rejected by the ss model

The start-up pull-up was first drawn as pfet_01v8 w = 0.42, l = 20. At ss the model bin for that size has a negative Pclm, and ngspice stops with a fatal BSIM4 parameter-check error instead of simulating; tt and ff run.

The pull-up is now w = 0.42, l = 15, which every corner accepts. Its current is 0.5 to 1.1 µA over the corners, still well under what the start-up sense sinks.
