`include "constants.vams"
`include "disciplines.vams"

module aegcsa_channel_model(vdd, vss, in, out, far, buf_en, inj0, inj1, inj2, inj3);
  inout vdd, vss, in, out, far, buf_en, inj0, inj1, inj2, inj3;
  electrical vdd, vss, in, out, far, buf_en, inj0, inj1, inj2, inj3;
  electrical x;

  parameter real vcm = 0.95;
  parameter real gm1 = 1m;
  parameter real ro1 = 100k;
  parameter real c1 = 0.2p;
  parameter real cc = 1.5p;
  parameter real gm2 = 5m;
  parameter real ro2 = 20k;
  parameter real c2 = 0.5p;
  parameter real cf = 0.917p;
  parameter real rf = 10M;
  parameter real ilim = 4n;
  parameter real cin = 0.6p;
  parameter real gmb = 3m;
  parameter real gob = 30u;
  parameter real cfar = 0.3p;
  parameter real cunit = 22f;
  parameter real idd = 1.3m;

  real enable;

  analog begin
    enable = 0.5 * (1 + tanh((V(buf_en, vss) - 0.5 * V(vdd, vss)) / 50m));

    // amplifier, first stage into x, inverting second stage with miller cc
    I(x, vss) <+ -gm1 * (V(in, vss) - vcm) + (V(x, vss) - vcm) / ro1 + c1 * ddt(V(x, vss));
    I(x, out) <+ cc * ddt(V(x, out));
    I(out, vss) <+ gm2 * (V(x, vss) - vcm) + (V(out, vss) - vcm) / ro2 + c2 * ddt(V(out, vss));

    // feedback
    I(out, in) <+ cf * ddt(V(out, in));
    I(out, in) <+ ilim * tanh(V(out, in) / (ilim * rf));
    I(in, vss) <+ cin * ddt(V(in, vss));

    // buffer, input on vcm when disabled
    I(far, vss) <+ -gmb * (vcm + enable * (V(in, vss) - vcm) - V(far, vss))
                   + gob * (V(far, vss) - vcm) + cfar * ddt(V(far, vss));

    // injection
    I(in, vss) <+ -cunit * ddt(V(inj0, vss) + 2 * V(inj1, vss) + 4 * V(inj2, vss) + 8 * V(inj3, vss));

    I(vdd, vss) <+ idd;
  end
endmodule
