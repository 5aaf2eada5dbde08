`include "disciplines.vams"
`include "constants.vams"

module dco(out, vdd, vss, coarse, fine, half, quarter);
  inout out, vdd, vss;
  input [0:5] coarse;
  input [0:62] fine;
  input half, quarter;
  electrical out, vdd, vss;
  electrical [0:5] coarse;
  electrical [0:62] fine;
  electrical half, quarter;

  // band fit: f = f0 + kc*c + kc2*c^2 + (kf + kfc*c)*fine + ksupply*(vdd - vnominal), or with p0 set
  // 1/f = p0 + p1*c + p2*c^2 + (q0 + q1*c)*fine before the supply term, since the period is near
  // linear in the bank's capacitance. The fine code is the thermometer count plus the two sub-unit
  // cells at their measured weights
  parameter real f0 = 5.0e9 from (0:inf);
  parameter real kc = 30e6;
  parameter real kc2 = 0;
  parameter real kf = 3e6;
  parameter real kfc = 0;
  parameter real w_half = 0.5 from [0:1];
  parameter real w_quarter = 0.25 from [0:1];
  parameter real p0 = 0 from [0:inf);
  parameter real p1 = 0;
  parameter real p2 = 0;
  parameter real q0 = 0;
  parameter real q1 = 0;
  parameter real ksupply = 0;
  parameter real vnominal = 0.7 from (0:inf);
  parameter real fcenter = 6e9 from (0:inf);
  parameter real phase0 = 0;
  parameter real sharpness = 3 from (0:inf);
  parameter real rout = 50 from (0:inf);
  parameter real width = 0.02 from (0:inf);
  parameter real min_step = 0.02e-12 from (0:inf);

  real dev, vmid, code_coarse, code_fine, freq, level, cycles, left;
  genvar i;

  analog begin
    vmid = V(vdd, vss) / 2;

    // control lines count smoothly around vdd/2 to keep Newton steps small
    code_coarse = 0;
    for (i = 0; i < 6; i = i + 1)
      code_coarse = code_coarse + (1 << i) * 0.5 * (1 + tanh((V(coarse[i], vss) - vmid) / width));
    code_fine = 0;
    for (i = 0; i < 63; i = i + 1)
      code_fine = code_fine + 0.5 * (1 + tanh((V(fine[i], vss) - vmid) / width));
    code_fine = code_fine + w_half * 0.5 * (1 + tanh((V(half, vss) - vmid) / width))
              + w_quarter * 0.5 * (1 + tanh((V(quarter, vss) - vmid) / width));

    if (p0 > 0)
      freq = 1 / (p0 + p1 * code_coarse + p2 * code_coarse * code_coarse + (q0 + q1 * code_coarse) * code_fine);
    else
      freq = f0 + kc * code_coarse + kc2 * code_coarse * code_coarse + (kf + kfc * code_coarse) * code_fine;
    freq = freq + ksupply * (V(vdd, vss) - vnominal);

    // phase in cycles is fcenter*t plus the integrated deviation, which stays small, so a short
    // time step can't lose it to rounding
    dev = idt(freq - fcenter, phase0);
    cycles = dev + fcenter * $abstime;

    // the step ends just past the next half-cycle threshold: a point exactly on it leaves the
    // bridges behind the output undecided until the following point, half a period later
    left = (floor(2 * cycles) + 1 - 2 * cycles) / (2 * max(freq, 1e6));
    $bound_step(left + min_step);

    level = vmid * (1 + tanh(sharpness * sin(2 * `M_PI * cycles)));
    I(out, vss) <+ (V(out, vss) - level) / rout;
  end
endmodule
