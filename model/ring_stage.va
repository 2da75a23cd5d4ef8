`include "disciplines.vams"
`include "constants.vams"

module cspll_ring_stage(vring, live, run, stage_p, stage_n, clock, phase);
input vring, live, run;
output stage_p, stage_n, clock, phase;
electrical vring, live, run, stage_p, stage_n, clock, phase;
electrical cycles;

parameter real vcentre = 1.15;
parameter real vlow = 0.9;
parameter real vhigh = 1.4;
parameter real fmin = 1e6 from (0:inf);
parameter real c0 = 600e6, c1 = 0.0, c2 = 0.0, c3 = 0.0;
parameter real a0 = 0.0, a1 = 9.0/7.0;
parameter real phase0 = 0.0;
parameter real steepness = 2.625 from (0:inf);
parameter real sharpness = 0.05 from (0:inf);
parameter real live_steps = 50 from (0:inf);

real x, f, slope, s, wave, amplitude;

analog begin
  // one band's cubic inside the measured range, straight on beyond it
  x = min(max(V(vring), vlow), vhigh) - vcentre;
  f = c0 + x*(c1 + x*(c2 + x*c3));
  slope = c1 + x*(2*c2 + 3*c3*x);
  f = max(f + slope*(V(vring) - vcentre - x), fmin);

  // phase in cycles; the leak holds it at zero for the operating point, since
  // a bare integrator has no dc solution, and run lifts it at the first step
  I(cycles) <+ ddt(V(cycles)) - V(run)*f + (1 - V(run))*V(cycles);
  V(phase) <+ V(cycles) + phase0;

  // stage pair as a scaled tanh of the sine, its crossing slope that of a
  // trapezoid with edges of 0.12 of a period, swinging over the ring supply;
  // outside live both sides rest at mid-swing
  s = sin(`M_TWO_PI*V(phase));
  wave = tanh(steepness*s)/tanh(steepness);
  amplitude = a0 + a1*V(vring);
  V(stage_p) <+ amplitude*(0.5 + 0.5*V(live)*wave);
  V(stage_n) <+ amplitude*(0.5 - 0.5*V(live)*wave);
  V(clock) <+ 0.5 + 0.5*tanh(s/sharpness);

  if (V(live) > 1e-3)
    $bound_step(1/(live_steps*f));
end
endmodule
