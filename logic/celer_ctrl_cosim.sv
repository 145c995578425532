// ============================================================================
// celer_ctrl_cosim.sv: celer_ctrl on one vector each way for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module celer_ctrl_cosim #(parameter int READY_COUNT = 64) (
  input  logic [7:0] din,
  output logic [9:0] dout
);

  // Bit order on both vectors
  //   din  = {trim_code[2:0], trim_load, vref_ok, en, rst_n, clk}
  //   dout = {tap[7:0], ready, pd}

  celer_ctrl #(.READY_COUNT(READY_COUNT)) ctrl (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .en        (din[2]),
    .vref_ok   (din[3]),
    .trim_load (din[4]),
    .trim_code (din[7:5]),
    .pd        (dout[0]),
    .ready     (dout[1]),
    .tap       (dout[9:2])
  );

endmodule
