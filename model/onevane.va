// vector-sum phase shifter channel, differential small signal with a compression law
// every parameter is fitted by the model bench from block simulations at one corner; the
// defaults are the fit at tt
`include "disciplines.vams"
`include "constants.vams"

module onevane(in_p, in_n, out_p, out_n, state0, state1, state2, state3);
  inout in_p, in_n, out_p, out_n;
  input state0, state1, state2, state3;
  electrical in_p, in_n, out_p, out_n, state0, state1, state2, state3;

  // internal nodes: input shunt, pair drive and its rate, i and q emitter nodes, pi input,
  // cell drives, sum node and its load, output drive and its rate, output tank, and one
  // current node for each inductor and series branch
  electrical in_shunt, drive, drive_rate, node_i, node_a, node_q, cell_i, cell_q;
  electrical sum, sum_load, out_drive, out_rate, out_tank;
  electrical flux_in, flux_i, flux_q, flux_pi, flux_feed, flux_sum, flux_port, flux_out;

  // input match, a shunt g and c behind a series branch for the route and the coupling
  // capacitor's plate inductance
  parameter real g_in = 14.8m from (0:inf);
  parameter real c_in = 48.73f from [0:inf);
  parameter real r_is = 48.19 from [0:inf);
  parameter real l_is = 11.7p from [0:inf);

  // input pair, one half's collector current behind a second-order lag, because the series
  // inductance into the bases makes the gain rise across the band; the limit and sharpness
  // of its compression come from a tone sweep of the block, and the limit is above the dc
  // half current
  parameter real g_m = 5.408m from (0:inf);
  parameter real tau_m = 1.12p from [0:inf);
  parameter real t_m = 1.244p from [0:inf);
  parameter real i_max = 1.452m from (0:inf);
  parameter real p_in = 1.348 from (0:inf);

  // emitter node of the i path, its route, shunt inductor and common-base input folded in
  parameter real g_e = 30.53m from (0:inf);
  parameter real c_e = 51.29f from [0:inf);
  parameter real l_e = 204.9p from (0:inf);
  parameter real r_e = 61.48u from [0:inf);

  // one unit cell's common-base transfer
  parameter real g_c = 7.324m from (0:inf);
  parameter real tau_c = 1.105p from [0:inf);

  // q path: pi input node, series branch, emitter node
  parameter real g_a = 253.8u from [0:inf);
  parameter real c_a = 95.16f from [0:inf);
  parameter real l_q = 92.79p from (0:inf);
  parameter real r_q = 213.4m from [0:inf);
  parameter real g_b = 30.28m from (0:inf);
  parameter real c_b = 108.3f from [0:inf);

  // a dumped cell's residual, as a share of one steering cell at f_0
  parameter real f_i_re = -1.778m;
  parameter real f_i_im = 727.7u;
  parameter real f_q_re = 3.158m;
  parameter real f_q_im = 6.621m;
  parameter real f_0 = 60G from (0:inf);

  // sum node: the array's side, the feed to the load, and the load's tank
  parameter real g_sa = 123.1f from [0:inf);
  parameter real c_sa = 35.65f from [0:inf);
  parameter real r_ss = 1.348 from [0:inf);
  parameter real l_ss = 61.92p from [0:inf);
  parameter real g_s = 10.38m from (0:inf);
  parameter real c_s = 70.47f from [0:inf);
  parameter real l_s = 56.52p from (0:inf);
  parameter real r_s = 59.45p from [0:inf);

  // output stage, its lag and compression law fitted as the input pair's, and its tank
  // behind a series branch to the port
  parameter real g_o = 21.88m from (0:inf);
  parameter real tau_o = 672f from [0:inf);
  parameter real t_o = 1.68p from [0:inf);
  parameter real i_omax = 8.165m from (0:inf);
  parameter real p_out = 1.424 from (0:inf);
  parameter real g_out = 5.167m from (0:inf);
  parameter real c_out = 30.63f from [0:inf);
  parameter real l_out = 267.9p from (0:inf);
  parameter real r_out = 1.642 from [0:inf);
  parameter real r_os = 18.23 from [0:inf);
  parameter real l_os = 33.31p from [0:inf);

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

    // input match
    I(in_p, in_n) <+ V(flux_in);
    I(flux_in) <+ r_is * V(flux_in) + l_is * ddt(V(flux_in)) - V(in_p, in_n) + V(in_shunt);
    I(in_shunt) <+ -V(flux_in) + g_in * V(in_shunt) + c_in * ddt(V(in_shunt));

    // the pair's drive, v / (1 + s tau_m + (s t_m)^2)
    I(drive) <+ V(drive) - V(in_p, in_n) + tau_m * ddt(V(drive)) + t_m * ddt(V(drive_rate));
    I(drive_rate) <+ V(drive_rate) - t_m * ddt(V(drive));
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

    // sum node, and the load's tank behind its feed
    I(sum) <+ i_sum + g_sa * V(sum) + c_sa * ddt(V(sum)) + V(flux_feed);
    I(flux_feed) <+ r_ss * V(flux_feed) + l_ss * ddt(V(flux_feed)) - V(sum, sum_load);
    I(sum_load) <+ -V(flux_feed) + g_s * V(sum_load) + c_s * ddt(V(sum_load)) + V(flux_sum);
    I(flux_sum) <+ r_s * V(flux_sum) + l_s * ddt(V(flux_sum)) - V(sum_load);

    // output stage, driven from the sum node
    I(out_drive) <+ V(out_drive) - V(sum) + tau_o * ddt(V(out_drive)) + t_o * ddt(V(out_rate));
    I(out_rate) <+ V(out_rate) - t_o * ddt(V(out_drive));
    x = g_o * V(out_drive) / i_omax;
    i_out = i_omax * x / pow(1 + pow(x * x, p_out), 0.5 / p_out);

    // the stage's current at the port, and its tank behind the port's series branch
    I(out_p, out_n) <+ i_out + V(flux_port);
    I(flux_port) <+ r_os * V(flux_port) + l_os * ddt(V(flux_port)) - V(out_p, out_n) + V(out_tank);
    I(out_tank) <+ -V(flux_port) + g_out * V(out_tank) + c_out * ddt(V(out_tank)) + V(flux_out);
    I(flux_out) <+ r_out * V(flux_out) + l_out * ddt(V(flux_out)) - V(out_tank);
  end
endmodule
