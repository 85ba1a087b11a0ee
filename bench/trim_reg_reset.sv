// Reset test of the trim register: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module trim_reg_reset;

  localparam real PERIOD = 200.0;

  logic tck = 1'bx;
  logic rst_n = 1'bx;
  logic tdi = 1'bx;
  logic shift = 1'bx;
  logic load = 1'bx;
  logic tdo;
  logic [4:0] ftrim;
  logic [5:0] otrim;
  logic en;

  trim_reg dut (.*);

  int unknowns = 0;
  int checks = 0;

  task automatic check(string where);
    logic [12:0] outputs = {tdo, en, otrim, ftrim};
    int count = 0;
    foreach (outputs[k]) if (outputs[k] === 1'bx || outputs[k] === 1'bz) count++;
    if (count > 0) $display("UNKNOWN %s: tdo %b en %b otrim %b ftrim %b", where, tdo, en, otrim, ftrim);
    unknowns += count;
    checks++;
  endtask

  task automatic clock();
    #(PERIOD / 2) tck = 1'b1;
    #(PERIOD / 2) tck = 1'b0;
  endtask

  initial begin
    // reset alone, every other input unknown
    #10 rst_n = 1'b0;
    #10 check("reset asserted, clock unknown");

    // clock running in reset, data and controls still unknown
    tck = 1'b0;
    repeat (4) begin
      clock();
      check("reset asserted, clock running");
    end

    // release with the controls low and the data unknown
    shift = 1'b0;
    load = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("reset released");
    repeat (4) begin
      clock();
      check("idle after reset");
    end

    // a strobe after reset, the data still unknown
    load = 1'b1;
    clock();
    check("strobe after reset");
    load = 1'b0;

    $display("reset test: checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test: end");
    $finish;
  end

endmodule
