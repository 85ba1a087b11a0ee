// Self-checking testbench of the trim register against a model of its serial protocol.
`timescale 1ns / 1ps

module trim_reg_tb;

  parameter int CYCLES = 20000;
  parameter int SEED = 1;
  localparam real PERIOD = 200.0;  // 5 MHz tester clock
  localparam int REPORTED = 20;

  logic tck = 1'b0;
  logic rst_n = 1'b0;
  logic tdi = 1'b0;
  logic shift = 1'b0;
  logic load = 1'b0;
  logic tdo;
  logic [4:0] ftrim;
  logic [5:0] otrim;
  logic en;

  trim_reg dut (.*);

  always #(PERIOD / 2) tck = ~tck;

  // MODEL
  // received[0] is the bit received last; the tester sends en first and ftrim[0] last
  bit received[12];
  int model_ftrim;
  int model_otrim;
  bit model_en;

  function automatic int field(int low, int width);
    int value = 0;
    for (int k = 0; k < width; k++) value += int'(received[low + k]) << k;
    return value;
  endfunction

  function automatic void model_reset();
    foreach (received[k]) received[k] = 1'b0;
    received[4] = 1'b1;  // ftrim 16
    model_ftrim = 16;
    model_otrim = 0;
    model_en = 1'b0;
  endfunction

  // one rising tck edge: a strobe takes the word held before this edge's shift
  function automatic void model_edge(bit shift_in, bit load_in, bit data_in);
    if (load_in) begin
      model_ftrim = field(0, 5);
      model_otrim = field(5, 6);
      model_en = received[11];
    end
    if (shift_in) begin
      for (int k = 11; k > 0; k--) received[k] = received[k - 1];
      received[0] = data_in;
    end
  endfunction

  // CHECKS
  int failures = 0;

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL %t: %s", $realtime, what);
  endtask

  task automatic compare(string where);
    if (tdo !== received[11]) fail($sformatf("%s: tdo %b, model %b", where, tdo, received[11]));
    if (ftrim !== 5'(model_ftrim)) fail($sformatf("%s: ftrim %b, model %0d", where, ftrim, model_ftrim));
    if (otrim !== 6'(model_otrim)) fail($sformatf("%s: otrim %b, model %0d", where, otrim, model_otrim));
    if (en !== model_en) fail($sformatf("%s: en %b, model %b", where, en, model_en));
  endtask

  // The code pins may move only on a strobed rising edge or on reset.
  realtime last_rise = -1.0;
  logic load_at_rise = 1'b0;
  logic checking = 1'b0;

  always @(posedge tck) begin
    last_rise = $realtime;
    load_at_rise = load;
  end

  always @(ftrim or otrim or en) begin
    if (checking && rst_n !== 1'b0 && !($realtime == last_rise && load_at_rise === 1'b1))
      fail($sformatf("code pins moved without a strobe: ftrim %b otrim %b en %b", ftrim, otrim, en));
  end

  // STIMULUS
  int seed = SEED;
  int cycle = 0;
  int reset_cycles = 0;  // cycles left with rst_n low
  int words = 0;
  int strobes_in_shift = 0;
  int strobes_between = 0;
  int resets_in_shift = 0;

  function automatic int below(int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // One tester cycle: inputs change on the falling edge, a reset may fall or rise between the
  // falling and the rising edge, and the outputs are compared a quarter period after the rise.
  task automatic tester_cycle(bit shift_in, bit load_in, bit data_in);
    if (cycle >= CYCLES) return;
    @(negedge tck);
    shift = shift_in;
    load = load_in;
    tdi = data_in;

    if (reset_cycles == 0 && below(shift_in ? 150 : 600) == 0) begin
      #(20.0 + below(60));
      rst_n = 1'b0;
      model_reset();
      reset_cycles = 1 + below(3);
      if (shift_in) resets_in_shift++;
      #1 compare("reset");
    end else if (reset_cycles > 0 && --reset_cycles == 0) begin
      #(20.0 + below(60));
      rst_n = 1'b1;
    end

    @(posedge tck);
    if (rst_n === 1'b1) begin
      model_edge(shift_in, load_in, data_in);
      if (load_in && shift_in) strobes_in_shift++;
      if (load_in && !shift_in) strobes_between++;
    end
    #(PERIOD / 4) compare($sformatf("cycle %0d", cycle));
    cycle++;
  endtask

  // TRANSACTIONS
  task automatic word_load();
    int resets_before = resets_in_shift;
    repeat (12) tester_cycle(1'b1, 1'b0, 1'(below(2)));
    repeat (below(3)) tester_cycle(1'b0, 1'b0, 1'(below(2)));
    tester_cycle(1'b0, 1'b1, 1'(below(2)));
    if (resets_in_shift == resets_before && rst_n === 1'b1) words++;
  endtask

  task automatic strobe_in_shift();
    int length = 1 + below(24);
    int strobe = below(length);
    for (int k = 0; k < length; k++) tester_cycle(1'b1, k == strobe || below(8) == 0, 1'(below(2)));
  endtask

  task automatic idle();
    repeat (1 + below(4)) tester_cycle(1'b0, below(3) == 0, 1'(below(2)));
  endtask

  task automatic partial_shift();
    repeat (1 + below(11)) tester_cycle(1'b1, 1'b0, 1'(below(2)));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    model_reset();
    repeat (2) @(negedge tck);
    #50 rst_n = 1'b1;
    checking = 1'b1;

    while (cycle < CYCLES) begin
      case (below(4))
        0: word_load();
        1: strobe_in_shift();
        2: idle();
        default: partial_shift();
      endcase
    end

    if (words == 0 || strobes_in_shift == 0 || strobes_between == 0 || resets_in_shift == 0)
      fail("a case was never exercised");

    $display("logic bench: cycles = %0d, words = %0d, strobes in shift = %0d, strobes between shifts = %0d, resets in shift = %0d",
             cycle, words, strobes_in_shift, strobes_between, resets_in_shift);
    $display("failures = %0d", failures);
    $display("logic bench: end");
    $finish;
  end

endmodule
