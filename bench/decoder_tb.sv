`timescale 1ps / 1ps

module decoder_tb;

  localparam int PERIOD = 5000;
  localparam int RANDOM_CYCLES = 2000;
  localparam int CYCLE_LIMIT = 10000;
  localparam int REPORT_LIMIT = 10;
  localparam int SEED = 7;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load;
  logic [3:0] next_state;
  logic       strobe;
  logic [8:0] ctl_i, ctl_q;

  logic [3:0] model_shadow;
  logic [8:0] model_i, model_q;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  bit reset_seen = 1'b0;
  int seed = SEED;

  decoder dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .next_state(next_state),
      .strobe(strobe),
      .ctl_i(ctl_i),
      .ctl_q(ctl_q)
  );

  always #(PERIOD / 2) clk = ~clk;

  // reference decode, from the signed weights of each state
  function automatic logic [8:0] cell_controls(input int weight);
    logic [8:0] word;
    int size;
    size = (weight < 0) ? -weight : weight;
    word = '0;
    for (int number = 1; number <= 3; number++) begin
      if (number > size) word[3 * (number - 1) + 2] = 1'b1;
      else if (weight > 0) word[3 * (number - 1)] = 1'b1;
      else word[3 * (number - 1) + 1] = 1'b1;
    end
    return word;
  endfunction

  function automatic logic [17:0] reference(input logic [3:0] state);
    int weight_i, weight_q, turned;
    case (state[1:0])
      2'd0: begin weight_i = 3; weight_q = 0; end
      2'd1: begin weight_i = 3; weight_q = 1; end
      2'd2: begin weight_i = 2; weight_q = 2; end
      2'd3: begin weight_i = 1; weight_q = 3; end
    endcase
    for (int turn = 0; turn < state[3:2]; turn++) begin
      turned   = weight_i;
      weight_i = -weight_q;
      weight_q = turned;
    end
    return {cell_controls(weight_q), cell_controls(weight_i)};
  endfunction

  // reference registers
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_shadow <= 4'd0;
      {model_q, model_i} <= reference(4'd0);
    end else begin
      if (load) model_shadow <= next_state;
      if (strobe) {model_q, model_i} <= reference(model_shadow);
    end
  end

  function automatic int unknown_bits(input logic [8:0] word);
    int count;
    count = 0;
    for (int index = 0; index < 9; index++)
      if ($isunknown(word[index])) count++;
    return count;
  endfunction

  function automatic bit one_hot(input logic [2:0] field);
    return field === 3'b001 || field === 3'b010 || field === 3'b100;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0t ps, %s", $time, message);
    if (failures == REPORT_LIMIT) $display("further failures are counted but not listed");
  endtask

  // every check compares with the model and wants one control per cell
  task automatic check(input string where);
    checks++;
    if (reset_seen) unknown_outputs += unknown_bits(ctl_i) + unknown_bits(ctl_q);

    if (ctl_i !== model_i || ctl_q !== model_q)
      fail($sformatf("%s: ctl_i %b ctl_q %b, model %b %b", where, ctl_i, ctl_q, model_i, model_q));

    for (int number = 1; number <= 3; number++) begin
      if (!one_hot(ctl_i[3 * (number - 1) +: 3]))
        fail($sformatf("%s: i cell %0d controls %b are not one-hot", where, number, ctl_i[3 * (number - 1) +: 3]));
      if (!one_hot(ctl_q[3 * (number - 1) +: 3]))
        fail($sformatf("%s: q cell %0d controls %b are not one-hot", where, number, ctl_q[3 * (number - 1) +: 3]));
    end
  endtask

  task automatic expect_state(input logic [3:0] state, input string where);
    logic [17:0] wanted;
    wanted = reference(state);
    if ({ctl_q, ctl_i} !== wanted)
      fail($sformatf("%s: ctl_i %b ctl_q %b, state %0d gives %b %b",
                     where, ctl_i, ctl_q, state, wanted[8:0], wanted[17:9]));
  endtask

  task automatic expect_held(input logic [8:0] held_i, input logic [8:0] held_q, input string where);
    if (ctl_i !== held_i || ctl_q !== held_q)
      fail($sformatf("%s: ctl_i %b ctl_q %b changed from %b %b", where, ctl_i, ctl_q, held_i, held_q));
  endtask

  // inputs change on the falling edge, and each step ends on the next one
  task automatic step(input logic do_load, input logic [3:0] state, input logic do_strobe, input string where);
    load       = do_load;
    next_state = state;
    strobe     = do_strobe;
    @(negedge clk);
    check(where);
  endtask

  // reset falls and rises between clock edges and is held over one rising edge
  task automatic pulse_reset(input logic do_load, input logic [3:0] state, input logic do_strobe, input string where);
    load       = do_load;
    next_state = state;
    strobe     = do_strobe;
    #(PERIOD / 4);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #(PERIOD / 20);
    check({where, ", reset asserted"});
    expect_state(4'd0, {where, ", reset asserted"});
    @(negedge clk);
    check({where, ", reset held over an edge"});
    expect_state(4'd0, {where, ", reset held over an edge"});
    rst_n = 1'b1;
  endtask

  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("cycle limit of %0d reached", CYCLE_LIMIT);
    $finish;
  end

  initial begin
    logic [8:0] held_i, held_q;
    logic [3:0] state;
    logic       do_load, do_strobe;

    load       = 1'b0;
    strobe     = 1'b0;
    next_state = 4'd0;
    rst_n      = 1'b1;

    // first reset, with the registers still unknown
    pulse_reset(1'b0, 4'd0, 1'b0, "first reset");
    step(1'b0, 4'd0, 1'b1, "strobe after reset");
    expect_state(4'd0, "strobe after reset");

    // every state through load and strobe
    for (int k = 0; k < 16; k++) begin
      held_i = ctl_i;
      held_q = ctl_q;
      step(1'b1, k[3:0], 1'b0, $sformatf("load %0d", k));
      expect_held(held_i, held_q, $sformatf("load %0d without strobe", k));
      step(1'b0, ~k[3:0], 1'b1, $sformatf("strobe %0d", k));
      expect_state(k[3:0], $sformatf("strobe %0d", k));
    end

    // strobe without load repeats the shadow state
    step(1'b0, 4'd6, 1'b1, "second strobe of 15");
    expect_state(4'd15, "second strobe of 15");

    // load without strobe, twice
    held_i = ctl_i;
    held_q = ctl_q;
    step(1'b1, 4'd5, 1'b0, "load 5 only");
    step(1'b1, 4'd10, 1'b0, "load 10 only");
    step(1'b0, 4'd0, 1'b0, "idle after loads");
    expect_held(held_i, held_q, "two loads without strobe");
    step(1'b0, 4'd0, 1'b1, "strobe after two loads");
    expect_state(4'd10, "strobe after two loads");

    // load and strobe on one edge: the strobe takes the old shadow state
    step(1'b1, 4'd3, 1'b0, "load 3");
    step(1'b1, 4'd9, 1'b1, "load 9 with strobe");
    expect_state(4'd3, "load 9 with strobe");
    step(1'b0, 4'd0, 1'b1, "strobe of 9");
    expect_state(4'd9, "strobe of 9");

    // reset in the middle of a sequence clears the shadow state too
    step(1'b1, 4'd11, 1'b0, "load 11");
    step(1'b0, 4'd0, 1'b1, "strobe 11");
    expect_state(4'd11, "strobe 11");
    step(1'b1, 4'd6, 1'b0, "load 6 before reset");
    pulse_reset(1'b1, 4'd13, 1'b1, "reset during load and strobe");
    step(1'b0, 4'd0, 1'b1, "strobe after the second reset");
    expect_state(4'd0, "strobe after the second reset");

    // fixed-seed random traffic
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      do_load   = $random(seed);
      do_strobe = ({$random(seed)} % 3) == 0;
      state     = $random(seed);
      if (({$random(seed)} % 100) == 0)
        pulse_reset(do_load, state, do_strobe, $sformatf("random cycle %0d", cycle));
      else
        step(do_load, state, do_strobe, $sformatf("random cycle %0d", cycle));
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of decoder_tb after %0d checks", checks);
    $finish;
  end

endmodule
