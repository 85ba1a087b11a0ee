// Serial trim register that feeds the driver's code pins through a shadow register.
module trim_reg (
    input  logic       tck,
    input  logic       rst_n,  // asynchronous, both edges
    input  logic       tdi,
    input  logic       shift,
    input  logic       load,
    output logic       tdo,
    output logic [4:0] ftrim,
    output logic [5:0] otrim,  // sign (bit 5) and magnitude
    output logic       en
);

  // WORD LAYOUT
  // {en, otrim, ftrim}: the tester sends en first and ftrim[0] last
  localparam int unsigned WIDTH = 12;
  localparam logic [WIDTH-1:0] RESET_WORD = {1'b0, 6'd0, 5'd16};

  logic [WIDTH-1:0] chain;
  logic [WIDTH-1:0] shadow;

  // SHIFT CHAIN
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) chain <= RESET_WORD;
    else if (shift) chain <= {chain[WIDTH-2:0], tdi};
  end

  // SHADOW
  // A strobe in a shift cycle takes the chain as it stood before that cycle's shift.
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) shadow <= RESET_WORD;
    else if (load) shadow <= chain;
  end

  assign tdo = chain[WIDTH-1];
  assign {en, otrim, ftrim} = shadow;

endmodule
