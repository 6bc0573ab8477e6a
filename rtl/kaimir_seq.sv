// ------------------------------------------------------------------------------
//  kaimir_seq.sv  Slot sequencer with test latch and VALID
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module kaimir_seq (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic       MEAS,
  input  logic [3:0] TCODE,
  input  logic [4:0] TRIM,
  output logic [8:0] SELEN,
  output logic [8:0] HOLD,
  output logic       CLAMP,
  output logic       INJ_EN,
  output logic [3:0] INJ_CODE,
  output logic       MEAS_EN,
  output logic [4:0] TRIM_Q,
  output logic [3:0] PIX,
  output logic       FRAME,
  output logic       VALID
);

  localparam int BLANK         = 9;
  localparam int TEST_SLOT     = 8;
  localparam int START_FRAMES  = 6;
  localparam int CHANGE_FRAMES = 2;
  localparam int CLAMP_FRAMES  = 1;

  // State
  logic       clamp;
  logic [3:0] slot;
  logic [2:0] frames;
  logic [1:0] settle;

  // Next state
  logic       clamp_next;
  logic       holding;
  logic       holding_next;
  logic [3:0] slot_next;
  logic [2:0] frames_next;
  logic [1:0] settle_next;
  logic       latch_now;
  logic       changed;
  logic [8:0] selen_next;
  logic [8:0] hold_next;
  logic       valid_next;

  always_comb begin
    clamp_next  = 1'b0;
    latch_now   = !clamp && slot == TEST_SLOT;
    changed     = latch_now && {TEST, MEAS, TCODE} != {INJ_EN, MEAS_EN, INJ_CODE};

    // The first edge after reset starts the count at a blank slot, so the
    // frames line up with the release of RST_N.
    if (clamp)
      slot_next = 4'(BLANK);
    else if (slot == BLANK)
      slot_next = 4'd0;
    else
      slot_next = slot + 4'd1;

    frames_next = frames;
    if (!clamp && slot == BLANK && frames != 3'd7)
      frames_next = frames + 3'd1;

    settle_next = settle;
    if (changed)
      settle_next = 2'(CHANGE_FRAMES);
    else if (latch_now && settle != 2'd0)
      settle_next = settle - 2'd1;

    // The clamp state outlasts reset by the first frame, in which every pixel
    // holds its gate on the 2 nA reference and its detector at DCOM. It ends
    // into that frame's blank slot.
    holding      = frames < 3'(CLAMP_FRAMES)
                   || (frames == 3'(CLAMP_FRAMES) && slot != BLANK);
    holding_next = frames_next < 3'(CLAMP_FRAMES)
                   || (frames_next == 3'(CLAMP_FRAMES) && slot_next != BLANK);

    // HOLD[k] covers slots k and k+1. It follows SELEN[k] by one slot, except
    // out of the clamp, where every SELEN is set and no pixel is held.
    for (int k = 0; k < 9; k++) begin
      selen_next[k] = holding_next || slot_next == 4'(k);
      hold_next[k]  = !holding_next
                      && (slot_next == 4'(k) || (SELEN[k] && !holding));
    end

    valid_next = slot_next != BLANK && frames_next > 3'(START_FRAMES)
                 && !(slot_next == TEST_SLOT && settle_next != 2'd0);
  end

  // Registers
  // CLAMP holds the amplifier in reset in the clamp state and through the
  // blank slot. The drivers select what SELEN asks for while it is set, so
  // SELEN is all ones in the clamp state and zero in the blank slot.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      clamp    <= 1'b1;
      CLAMP    <= 1'b1;
      slot     <= 4'(BLANK);
      frames   <= 3'd0;
      settle   <= 2'(CHANGE_FRAMES);
      SELEN    <= '1;
      HOLD     <= '0;
      INJ_EN   <= 1'b0;
      INJ_CODE <= '0;
      MEAS_EN  <= 1'b0;
      TRIM_Q   <= '0;
      FRAME    <= 1'b0;
      VALID    <= 1'b0;
    end else begin
      clamp  <= clamp_next;
      slot   <= slot_next;
      frames <= frames_next;
      settle <= settle_next;
      CLAMP  <= holding_next || slot_next == 4'(BLANK);
      SELEN  <= selen_next;
      HOLD   <= hold_next;
      FRAME  <= slot_next == 4'd0;
      VALID  <= valid_next;
      if (latch_now) begin
        INJ_EN   <= TEST;
        MEAS_EN  <= MEAS;
        INJ_CODE <= TCODE;
        TRIM_Q   <= TRIM;
      end
    end
  end

  assign PIX = slot;

endmodule
