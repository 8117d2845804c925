// unit and precision are equal because ngspice's d_cosim steps icarus in whole time units
`timescale 1ps / 1ps

module decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] next_state,
    input  logic       strobe,
    output logic [8:0] ctl_i,
    output logic [8:0] ctl_q
);

  logic [3:0] shadow;
  logic [1:0] quadrant, step;
  logic [1:0] first_i, first_q, size_i, size_q;
  logic       negative_i, negative_q;
  logic [8:0] decoded_i, decoded_q;

  // three one-hot fields (dump, crossed, straight) for cells 1 to 3
  function automatic logic [8:0] steer(input logic negative, input logic [1:0] size);
    logic [8:0] word;
    for (int n = 0; n < 3; n++)
      word[3*n +: 3] = (n < size) ? (negative ? 3'b010 : 3'b001) : 3'b100;
    return word;
  endfunction

  // first-quadrant weights
  assign quadrant = shadow[3:2];
  assign step     = shadow[1:0];

  always_comb begin
    case (step)
      2'd0:    begin first_i = 2'd3; first_q = 2'd0; end
      2'd1:    begin first_i = 2'd3; first_q = 2'd1; end
      2'd2:    begin first_i = 2'd2; first_q = 2'd2; end
      default: begin first_i = 2'd1; first_q = 2'd3; end
    endcase
  end

  // each quadrant maps (wi, wq) to (-wq, wi)
  assign size_i     = quadrant[0] ? first_q : first_i;
  assign size_q     = quadrant[0] ? first_i : first_q;
  assign negative_i = quadrant[1] ^ quadrant[0];
  assign negative_q = quadrant[1];

  assign decoded_i = steer(negative_i, size_i);
  assign decoded_q = steer(negative_q, size_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shadow <= 4'd0;
    else if (load) shadow <= next_state;
  end

  // reset value is state 0: i all straight, q all dumped
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctl_i <= 9'o111;
      ctl_q <= 9'o444;
    end else if (strobe) begin
      ctl_i <= decoded_i;
      ctl_q <= decoded_q;
    end
  end

endmodule
