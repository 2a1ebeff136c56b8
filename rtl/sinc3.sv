// Sinc3 decimator by 40
`timescale 1ns / 1ps

module sinc3 (
    input  logic        CLKO,
    input  logic        RST_N,
    input  logic        DOUT,
    output logic [16:0] WORD,
    output logic        VALID
);

  localparam int RATIO = 40;
  localparam int WIDTH = 16;
  localparam logic [16:0] FULL_SCALE = 17'd64000;

  // Start the count three short of its wrap. The first word then covers the first 40 bits
  // sampled after the release, and its strobe comes four cycles after the last of them.
  localparam logic [5:0] PHASE_START = 6'd61;

  logic [1:0] reset_sync;
  logic reset_n;
  logic sample;
  logic [5:0] phase;
  logic tick;
  logic [WIDTH-1:0] integral1, integral2, integral3;
  logic [WIDTH-1:0] previous1, previous2, previous3;
  logic [WIDTH-1:0] difference1, difference2, difference3;

  // Assert the reset at once, release it on CLKO's rising edge
  always_ff @(posedge CLKO or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Sample DOUT on the falling edge, mid-way through its settled half
  always_ff @(negedge CLKO or negedge reset_n)
    if (!reset_n) sample <= 1'b0;
    else sample <= DOUT;

  // Count ones rather than add +1 and -1, so that the reset sample adds nothing. The words
  // are mapped to +-1 at the output. 16 bits hold 40^3 ones, and the integrators' wrap
  // cancels in the combs.
  always_ff @(posedge CLKO or negedge reset_n)
    if (!reset_n) begin
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
    end else begin
      integral1 <= integral1 + WIDTH'(sample);
      integral2 <= integral2 + integral1;
      integral3 <= integral3 + integral2;
    end

  // Divide by 40
  always_ff @(posedge CLKO or negedge reset_n)
    if (!reset_n) phase <= PHASE_START;
    else if (tick) phase <= '0;
    else phase <= phase + 6'd1;

  assign tick = phase == 6'(RATIO - 1);

  // Combs at the output rate
  assign difference1 = integral3 - previous1;
  assign difference2 = difference1 - previous2;
  assign difference3 = difference2 - previous3;

  // Register the word as 2 S - 40^3, so that full scale is +-64000
  always_ff @(posedge CLKO or negedge reset_n)
    if (!reset_n) begin
      previous1 <= '0;
      previous2 <= '0;
      previous3 <= '0;
      WORD <= '0;
      VALID <= 1'b0;
    end else begin
      VALID <= tick;
      if (tick) begin
        previous1 <= integral3;
        previous2 <= difference1;
        previous3 <= difference2;
        WORD <= {difference3, 1'b0} - FULL_SCALE;
      end
    end

endmodule
