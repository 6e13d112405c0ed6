`include "constants.vams"
`include "disciplines.vams"

module aegcsa_channel_model(vdd, vss, in, out, far, buf_en, inj0, inj1, inj2, inj3, gain_lo);
  inout vdd, vss, in, out, far, buf_en, inj0, inj1, inj2, inj3, gain_lo;
  electrical vdd, vss, in, out, far, buf_en, inj0, inj1, inj2, inj3, gain_lo;
  electrical first, second, third;

`include "aegcsa_channel_defaults.vams"

  // internal nodes carry volts across a nominal 1 pF, so their currents stay near those of the circuit
  localparam real cnode = 1p;

  // ln(1 + exp(x)) without overflow
  analog function real softplus;
    input x;
    real x;
    begin
      if (x > 0)
        softplus = x + ln(1 + exp(-x));
      else
        softplus = ln(1 + exp(x));
    end
  endfunction

  real quarter, feedback_c, feedback_r, limit, input_c, fall;
  real error, drive, rate, swing, target, moved, growth, pull, enable, near, push;

  analog begin

    // range, the quarter gain's values while gain_lo is high
    quarter = 0.5 * (1 + tanh((V(gain_lo, vss) - 0.5 * V(vdd, vss)) / 50m));
    feedback_c = cf + quarter * (cf_lo - cf);
    feedback_r = rf + quarter * (rf_lo - rf);
    limit = ilim_fall + quarter * (ilim_fall_lo - ilim_fall);
    input_c = cin + quarter * (cin_lo - cin);
    fall = slew_fall + quarter * (slew_fall_lo - slew_fall);

    // amplifier, first pole with its slew limit
    error = vcm - V(in, vss);
    drive = `M_TWO_PI * f1 * a0 * error;
    if (drive < 0)
      rate = fall * tanh(drive / fall);
    else
      rate = slew_rise * tanh(drive / slew_rise);
    I(first, vss) <+ cnode * (ddt(V(first, vss)) + `M_TWO_PI * f1 * V(first, vss) - rate);

    // second and third poles, then the zero
    I(second, vss) <+ cnode * (ddt(V(second, vss)) + `M_TWO_PI * f2 * (V(second, vss) - V(first, vss)));
    I(third, vss) <+ cnode * (ddt(V(third, vss)) + `M_TWO_PI * f3 * (V(third, vss) - V(second, vss)));
    swing = vcm + V(third, vss) + ddt(V(third, vss)) / (`M_TWO_PI * fz);

    // output range, soft at both ends
    target = swing - soft * softplus((swing - out_high) / soft) + soft * softplus((out_low - swing) / soft);
    V(out, vss) <+ target;

    // feedback: cf, and rf with the current limit of its return below in and its
    // exponential rise above
    moved = V(out, in);
    growth = vrise / feedback_r * (limexp(moved / vrise) - 1);
    if (moved < 0)
      pull = limit * tanh(moved / (limit * feedback_r));
    else
      pull = growth;
    I(out, in) <+ feedback_c * ddt(V(out, in)) + pull;

    // amplifier input, injection array, switch and wiring
    I(in, vss) <+ input_c * ddt(V(in, vss));

    // bootstrap buffer, its input on vcm while buf_en is low
    enable = 0.5 * (1 + tanh((V(buf_en, vss) - 0.5 * V(vdd, vss)) / 50m));
    near = vcm + enable * (V(in, vss) - vcm);
    push = ibuf * tanh(gmb * (near - V(far, vss)) / ibuf);
    I(far, vss) <+ -push + gob * (V(far, vss) - vcm) + cfar * ddt(V(far, vss));
    I(in, far) <+ ca * ddt(V(in, far));

    // injection, charge of the detector's sign, no current from the pins
    I(in, vss) <+ -cunit * ddt(V(inj0, vss) + 2 * V(inj1, vss) + 4 * V(inj2, vss) + 8 * V(inj3, vss));

    I(vdd, vss) <+ idd;
  end
endmodule
