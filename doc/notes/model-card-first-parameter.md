# Ring centre lost from the model card

At ss the model's ring ran at 697.9 MHz with vctrl at 1.2882 V in band 0, where the fitted table gives 745.6 MHz. The ring had taken vcentre at its Verilog-A default of 1.15 V instead of the corner's mid-window tap (1.0948 V), so every frequency sat 57 mV away along its band. ngspice drops the first parameter of an OSDI model card written as `cspll_ring(vcentre=...`, and vcentre came first. XSPICE cards written the same way keep every parameter.

The card is now written with a space before the parenthesis. A unit test runs the ring with its centre at 1.10 V and checks its frequency against the fit to 0.1 %. The hand-made tt parameters had their centre at the default, so no earlier run showed the fault. With the measured tt parameters (centre 1.1521 V) the error was 2 mV.
