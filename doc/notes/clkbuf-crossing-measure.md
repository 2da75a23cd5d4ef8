# Input crossing measure slipped in one mismatch sample

The buffer bench first drove in_n with a delayed pulse, so in_p and in_n both sat at 0 V until the first edge. In one of 30 mismatch samples at tt, the measure of the input crossing (`when v(in_p)=v(in_n) rise=k`) found nothing for one cycle. That run was void, so the mismatch row had no value. Two inputs that are exactly equal over a flat stretch give ngspice an uncertain crossing count, and a change in the time steps moved the count.

in_n now starts at vreg and falls at the moment in_p rises, so the difference is never flat at zero. The crossing is measured on the difference vector v(in_p) - v(in_n). All 30 samples at each corner now measure.
