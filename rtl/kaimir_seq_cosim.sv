// ------------------------------------------------------------------------------
//  kaimir_seq_cosim.sv  Sequencer wrapper for d_cosim
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The outputs leave in two Verilog ports, because ngspice's Icarus shim hangs
// at the first output event on a port wider than 32 bits. The XSPICE instance
// still takes all 36 bits as one output vector.
module kaimir_seq_cosim (
  input  logic [12:0] in,
  output logic [17:0] drive,
  output logic [17:0] status
);

  kaimir_seq sequencer (
    .CLK      (in[12]),
    .RST_N    (in[11]),
    .TEST     (in[10]),
    .MEAS     (in[9]),
    .TCODE    (in[8:5]),
    .TRIM     (in[4:0]),
    .SELEN    (drive[17:9]),
    .HOLD     (drive[8:0]),
    .CLAMP    (status[17]),
    .INJ_EN   (status[16]),
    .INJ_CODE (status[15:12]),
    .MEAS_EN  (status[11]),
    .TRIM_Q   (status[10:6]),
    .PIX      (status[5:2]),
    .FRAME    (status[1]),
    .VALID    (status[0])
  );

endmodule
