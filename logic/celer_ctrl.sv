// ============================================================================
// celer_ctrl.sv: power-down, wake-up count and trim register
// ============================================================================

`timescale 1ns / 1ps

module celer_ctrl #(parameter int READY_COUNT = 64) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       vref_ok,
  input  logic       trim_load,
  input  logic [2:0] trim_code,
  output logic       pd,
  output logic       ready,
  output logic [7:0] tap
);

  // The synchroniser takes the first two edges after wake-up, so the count
  // runs to READY_COUNT - 3 and ready is set on edge READY_COUNT.
  localparam int LAST  = READY_COUNT - 3;
  localparam int WIDTH = $clog2(READY_COUNT);

  if (READY_COUNT < 3) begin : count_check
    $error("READY_COUNT must be at least 3, the synchroniser takes two edges");
  end

  logic             awake;
  logic [1:0]       wake_sync;
  logic [WIDTH-1:0] count;
  logic [2:0]       trim;

  // ---------------------------------------------------------------------------
  // Power-down
  // ---------------------------------------------------------------------------

  // Clamps follow the inputs with no clock, so the regulator can wake while
  // the clock is stopped.
  assign awake = en & vref_ok & rst_n;
  assign pd    = ~awake;

  // ---------------------------------------------------------------------------
  // Wake-up synchroniser and ready count
  // ---------------------------------------------------------------------------

  // Cleared asynchronously by awake low, so a pulse shorter than a clock
  // period restarts the whole count.
  always_ff @(posedge clk or negedge awake) begin
    if (!awake)
      wake_sync <= 2'b00;
    else
      wake_sync <= {wake_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge awake) begin
    if (!awake) begin
      count <= '0;
      ready <= 1'b0;
    end else if (wake_sync[1] && !ready) begin
      if (count == WIDTH'(LAST))
        ready <= 1'b1;
      else
        count <= count + 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Trim register and tap decode
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      trim <= 3'b100;
    else if (trim_load)
      trim <= trim_code;
  end

  assign tap = 8'b0000_0001 << trim;

endmodule
