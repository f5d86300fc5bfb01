// =============================================================================
// vcii.va  --  small-signal VCII model for the channel sweeps
// =============================================================================

`include "disciplines.vams"

// Voltages are taken from ref (the common mode) and every terminal current
// returns through vss, as in the cell, so ref carries no current.
module vcii_va (y, x, z, ref, vss);
  inout y, x, z, ref, vss;
  electrical y, x, z, ref, vss;

  // Internal states of the two transfers, scaled 1 V per unit
  electrical beta_out, beta_rate, alpha_out, alpha_rate;

  // Terminals
  parameter real alpha    = 1.0    from (0:inf);
  parameter real beta     = 1.0    from (0:inf);
  parameter real r_y      = 10e3   from [0:inf);
  parameter real L_y      = 0.0;
  parameter real r_x      = 100e6  from (0:inf);
  parameter real C_x      = 0.0    from [0:inf);
  parameter real r_z      = 1e3    from [0:inf);
  parameter real L_z      = 0.0;

  // X compliance: the sink falls short by i_knee at x_low, e-fold per v_knee
  parameter real i_knee   = 10e-9  from (0:inf);
  parameter real x_low    = 0.0;
  parameter real v_knee   = 0.04   from (0:inf);

  // Roll-off of the two loops, (1 + s*tz) / (1 + s*t1 + (s*t2)^2)
  parameter real tz_alpha = 0.0;
  parameter real t1_alpha = 0.0    from [0:inf);
  parameter real t2_alpha = 0.0    from [0:inf);
  parameter real tz_beta  = 0.0;
  parameter real t1_beta  = 0.0    from [0:inf);
  parameter real t2_beta  = 0.0    from [0:inf);

  branch (y, vss) port_y;
  branch (x, vss) port_x;
  branch (z, vss) port_z;

  analog begin
    // Y held at ref through r_y and L_y
    V(port_y) <+ V(ref, vss) + r_y * I(port_y) + L_y * ddt(I(port_y));

    // beta times the current into Y, rolled off
    I(beta_rate) <+ V(beta_rate) - ddt(V(beta_out));
    I(beta_out)  <+ V(beta_out) + t1_beta * V(beta_rate) + t2_beta * t2_beta * ddt(V(beta_rate))
                    - beta * (I(port_y) + tz_beta * ddt(I(port_y)));

    // X sinks that current, with r_x parallel C_x, down to its compliance
    I(port_x) <+ V(beta_out) + V(x, ref) / r_x + C_x * ddt(V(x, ref))
                 - i_knee * limexp((x_low - V(x, vss)) / v_knee);

    // alpha times V_X, rolled off
    I(alpha_rate) <+ V(alpha_rate) - ddt(V(alpha_out));
    I(alpha_out)  <+ V(alpha_out) + t1_alpha * V(alpha_rate) + t2_alpha * t2_alpha * ddt(V(alpha_rate))
                     - alpha * (V(x, ref) + tz_alpha * ddt(V(x, ref)));

    // Z follows behind r_z and L_z
    V(port_z) <+ V(ref, vss) + V(alpha_out) + r_z * I(port_z) + L_z * ddt(I(port_z));
  end
endmodule
