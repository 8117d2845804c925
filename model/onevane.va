// vector-sum phase shifter channel, differential small signal with a compression law
// every parameter is fitted by the model bench from block simulations at one corner; the
// defaults are the fit at tt
`include "disciplines.vams"
`include "constants.vams"

module onevane(in_p, in_n, out_p, out_n, state0, state1, state2, state3);
  inout in_p, in_n, out_p, out_n;
  input state0, state1, state2, state3;
  electrical in_p, in_n, out_p, out_n, state0, state1, state2, state3;

  // internal nodes: pair drive, i and q emitter nodes, pi input, cell drives, sum node,
  // output drive, and one current node for each inductor
  electrical drive, node_i, node_a, node_q, cell_i, cell_q, sum, out_drive;
  electrical flux_i, flux_q, flux_pi, flux_sum, flux_out;

  // input match
  parameter real g_in = 10.05m from (0:inf);
  parameter real c_in = 11.6f from [0:inf);

  // input pair, one half's collector current; the limit and sharpness of its compression
  // come from a tone sweep of the block, and the limit is above the dc half current
  parameter real g_m = 5.87m from (0:inf);
  parameter real tau_m = 738f from [0:inf);
  parameter real i_max = 1.478m from (0:inf);
  parameter real p_in = 1.36 from (0:inf);

  // emitter node of the i path, shunt inductor and common-base input folded in
  parameter real g_e = 24.89m from (0:inf);
  parameter real c_e = 43.46f from [0:inf);
  parameter real l_e = 214.1p from (0:inf);
  parameter real r_e = 1.059 from [0:inf);

  // one unit cell's common-base transfer
  parameter real g_c = 5.766m from (0:inf);
  parameter real tau_c = 541.5f from [0:inf);

  // q path: pi input node, series branch, emitter node
  parameter real g_a = 253.6u from [0:inf);
  parameter real c_a = 70.17f from [0:inf);
  parameter real l_q = 110.6p from (0:inf);
  parameter real r_q = 1.521 from [0:inf);
  parameter real g_b = 24.65m from (0:inf);
  parameter real c_b = 87.91f from [0:inf);

  // a dumped cell's residual, as a share of one steering cell at f_0
  parameter real f_i_re = 612.5u;
  parameter real f_i_im = 131u;
  parameter real f_q_re = 1.052m;
  parameter real f_q_im = 7.312m;
  parameter real f_0 = 60G from (0:inf);

  // sum node
  parameter real g_s = 4.13m from (0:inf);
  parameter real c_s = 54.45f from [0:inf);
  parameter real l_s = 109.3p from (0:inf);
  parameter real r_s = 276.7m from [0:inf);

  // output stage, its compression law fitted as the input pair's
  parameter real g_o = 30.51m from (0:inf);
  parameter real tau_o = 524.4f from [0:inf);
  parameter real i_omax = 8.338m from (0:inf);
  parameter real p_out = 1.372 from (0:inf);
  parameter real g_out = 3.806m from (0:inf);
  parameter real c_out = 19.12f from [0:inf);
  parameter real l_out = 288.3p from (0:inf);
  parameter real r_out = 13.31 from [0:inf);

  // state pins
  parameter real v_th = 0.6;

  integer state, quadrant, turn;
  integer w_i, w_q, w_swap, n_dump_i, n_dump_q;
  real x, i_h, v_cell_i, v_cell_q, w_0, i_sum, i_out;

  analog begin
    // weights: first quadrant 3/0, 3/1, 2/2, 1/3, each quadrant turns (wi, wq) to (-wq, wi)
    state = (V(state0) > v_th) + 2 * (V(state1) > v_th) + 4 * (V(state2) > v_th) + 8 * (V(state3) > v_th);
    case (state % 4)
      0: begin w_i = 3; w_q = 0; end
      1: begin w_i = 3; w_q = 1; end
      2: begin w_i = 2; w_q = 2; end
      default: begin w_i = 1; w_q = 3; end
    endcase
    quadrant = state / 4;
    for (turn = 0; turn < quadrant; turn = turn + 1) begin
      w_swap = w_i;
      w_i = -w_q;
      w_q = w_swap;
    end
    n_dump_i = 3 - ((w_i < 0) ? -w_i : w_i);
    n_dump_q = 3 - ((w_q < 0) ? -w_q : w_q);

    // input match and the pair's drive with its excess phase
    I(in_p, in_n) <+ g_in * V(in_p, in_n) + c_in * ddt(V(in_p, in_n));
    I(drive) <+ V(drive) - V(in_p, in_n) + tau_m * ddt(V(drive));
    // soft limiter x / (1 + |x|^2p)^(1/2p) toward the half's bias current
    x = g_m * V(drive) / i_max;
    i_h = i_max * x / pow(1 + pow(x * x, p_in), 0.5 / p_in);

    // i path: the half current leaves the emitter node
    I(node_i) <+ i_h + g_e * V(node_i) + c_e * ddt(V(node_i)) + V(flux_i);
    I(flux_i) <+ r_e * V(flux_i) + l_e * ddt(V(flux_i)) - V(node_i);

    // q path through the pi section
    I(node_a) <+ i_h + g_a * V(node_a) + c_a * ddt(V(node_a)) + V(flux_pi);
    I(flux_pi) <+ r_q * V(flux_pi) + l_q * ddt(V(flux_pi)) - V(node_a, node_q);
    I(node_q) <+ -V(flux_pi) + g_b * V(node_q) + c_b * ddt(V(node_q)) + V(flux_q);
    I(flux_q) <+ r_e * V(flux_q) + l_e * ddt(V(flux_q)) - V(node_q);

    // common-base transfer of a unit cell
    I(cell_i) <+ V(cell_i) + V(node_i) + tau_c * ddt(V(cell_i));
    I(cell_q) <+ V(cell_q) + V(node_q) + tau_c * ddt(V(cell_q));
    v_cell_i = g_c * V(cell_i);
    v_cell_q = g_c * V(cell_q);

    // weighted sum with the dumped cells' residual, its quadrature part as a derivative at f_0
    w_0 = 2 * `M_PI * f_0;
    i_sum = w_i * v_cell_i + w_q * v_cell_q
          + n_dump_i * (f_i_re * v_cell_i + f_i_im * g_c * ddt(V(cell_i)) / w_0)
          + n_dump_q * (f_q_re * v_cell_q + f_q_im * g_c * ddt(V(cell_q)) / w_0);

    // sum node
    I(sum) <+ i_sum + g_s * V(sum) + c_s * ddt(V(sum)) + V(flux_sum);
    I(flux_sum) <+ r_s * V(flux_sum) + l_s * ddt(V(flux_sum)) - V(sum);

    // output stage
    I(out_drive) <+ V(out_drive) - V(sum) + tau_o * ddt(V(out_drive));
    x = g_o * V(out_drive) / i_omax;
    i_out = i_omax * x / pow(1 + pow(x * x, p_out), 0.5 / p_out);
    I(out_p, out_n) <+ i_out + g_out * V(out_p, out_n) + c_out * ddt(V(out_p, out_n)) + V(flux_out);
    I(flux_out) <+ r_out * V(flux_out) + l_out * ddt(V(flux_out)) - V(out_p, out_n);
  end
endmodule
