`include "disciplines.vams"
`include "constants.vams"

module cspll_ring(vring, band, window, count, scale, fine, phase, sine, clock);
input vring, band, window, count, scale, fine;
output phase, sine, clock;
electrical vring, band, window, count, scale, fine, phase, sine, clock;
electrical cycles;

parameter real vcentre = 1.15;
parameter real vlow = 0.9;
parameter real vhigh = 1.4;
parameter real fmin = 1e6 from (0:inf);
parameter real phase0 = 0.0;
parameter real sharpness = 0.05 from (0:inf);
parameter real window_steps = 40 from (0:inf);
parameter real count_steps = 10 from (0:inf);
parameter real fine_steps = 10 from (0:inf);
parameter integer gate = 0 from [0:1];
parameter real f0_0 = 0.0, f0_1 = 0.0, f0_2 = 0.0, f0_3 = 0.0;
parameter real f1_0 = 0.0, f1_1 = 0.0, f1_2 = 0.0, f1_3 = 0.0;
parameter real f2_0 = 0.0, f2_1 = 0.0, f2_2 = 0.0, f2_3 = 0.0;
parameter real f3_0 = 0.0, f3_1 = 0.0, f3_2 = 0.0, f3_3 = 0.0;
parameter real f4_0 = 0.0, f4_1 = 0.0, f4_2 = 0.0, f4_3 = 0.0;
parameter real f5_0 = 0.0, f5_1 = 0.0, f5_2 = 0.0, f5_3 = 0.0;
parameter real f6_0 = 0.0, f6_1 = 0.0, f6_2 = 0.0, f6_3 = 0.0;
parameter real f7_0 = 0.0, f7_1 = 0.0, f7_2 = 0.0, f7_3 = 0.0;
parameter real f8_0 = 0.0, f8_1 = 0.0, f8_2 = 0.0, f8_3 = 0.0;
parameter real f9_0 = 0.0, f9_1 = 0.0, f9_2 = 0.0, f9_3 = 0.0;
parameter real f10_0 = 0.0, f10_1 = 0.0, f10_2 = 0.0, f10_3 = 0.0;
parameter real f11_0 = 0.0, f11_1 = 0.0, f11_2 = 0.0, f11_3 = 0.0;
parameter real f12_0 = 0.0, f12_1 = 0.0, f12_2 = 0.0, f12_3 = 0.0;
parameter real f13_0 = 0.0, f13_1 = 0.0, f13_2 = 0.0, f13_3 = 0.0;
parameter real f14_0 = 0.0, f14_1 = 0.0, f14_2 = 0.0, f14_3 = 0.0;
parameter real f15_0 = 0.0, f15_1 = 0.0, f15_2 = 0.0, f15_3 = 0.0;

real c0, c1, c2, c3, x, f, slope, s;
integer b;

analog begin
  b = floor(V(band) + 0.5);
  b = min(max(b, 0), 15);
  case (b)
      0: begin c0 = f0_0; c1 = f0_1; c2 = f0_2; c3 = f0_3; end
      1: begin c0 = f1_0; c1 = f1_1; c2 = f1_2; c3 = f1_3; end
      2: begin c0 = f2_0; c1 = f2_1; c2 = f2_2; c3 = f2_3; end
      3: begin c0 = f3_0; c1 = f3_1; c2 = f3_2; c3 = f3_3; end
      4: begin c0 = f4_0; c1 = f4_1; c2 = f4_2; c3 = f4_3; end
      5: begin c0 = f5_0; c1 = f5_1; c2 = f5_2; c3 = f5_3; end
      6: begin c0 = f6_0; c1 = f6_1; c2 = f6_2; c3 = f6_3; end
      7: begin c0 = f7_0; c1 = f7_1; c2 = f7_2; c3 = f7_3; end
      8: begin c0 = f8_0; c1 = f8_1; c2 = f8_2; c3 = f8_3; end
      9: begin c0 = f9_0; c1 = f9_1; c2 = f9_2; c3 = f9_3; end
      10: begin c0 = f10_0; c1 = f10_1; c2 = f10_2; c3 = f10_3; end
      11: begin c0 = f11_0; c1 = f11_1; c2 = f11_2; c3 = f11_3; end
      12: begin c0 = f12_0; c1 = f12_1; c2 = f12_2; c3 = f12_3; end
      13: begin c0 = f13_0; c1 = f13_1; c2 = f13_2; c3 = f13_3; end
      14: begin c0 = f14_0; c1 = f14_1; c2 = f14_2; c3 = f14_3; end
      15: begin c0 = f15_0; c1 = f15_1; c2 = f15_2; c3 = f15_3; end
    default: begin c0 = f0_0; c1 = f0_1; c2 = f0_2; c3 = f0_3; end
  endcase

  // frequency through the regulator: the band's cubic inside the measured
  // range, straight on with the end slope beyond it, times the scale input
  // that stands for a supply or temperature drift
  x = min(max(V(vring), vlow), vhigh) - vcentre;
  f = c0 + x*(c1 + x*(c2 + x*c3));
  slope = c1 + x*(2*c2 + 3*c3*x);
  f = max(V(scale)*(f + slope*(V(vring) - vcentre - x)), fmin);

  // phase in cycles
  I(cycles) <+ ddt(V(cycles)) - f;

  V(phase) <+ V(cycles) + phase0;
  // the detector reads sine only inside its window, and a sine held at zero
  // outside it saves the newton iterations of a fast nonlinear node there
  s = sin(`M_TWO_PI*V(phase));
  if (gate && V(window) < 0.5)
    V(sine) <+ 0;
  else
    V(sine) <+ s;
  V(clock) <+ 0.5 + 0.5*tanh(s/sharpness);

  // the waveform is resolved only where it is used: finely in the detector
  // window, and coarsely while the divider counts but finely again while fine is
  // high, just before a reference edge, where the order of the two edges sets
  // the count that the divider captures; the phase is exact at any step
  if (V(window) > 0.5)
    $bound_step(1/(window_steps*f));
  else if (V(count) > 0.5 && V(fine) > 0.5)
    $bound_step(1/(fine_steps*f));
  else if (V(count) > 0.5)
    $bound_step(1/(count_steps*f));
end
endmodule
