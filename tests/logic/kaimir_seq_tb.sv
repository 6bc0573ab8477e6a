// ------------------------------------------------------------------------------
//  kaimir_seq_tb.sv  Self-checking sequencer testbench with reference model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module kaimir_seq_tb;

  localparam real HALF        = 1000.0;
  localparam int  CLAMP_EDGES = 10;

  logic       clk = 1'b0, rst_n = 1'b1, test = 1'b0, meas = 1'b0;
  logic [3:0] tcode = '0;
  logic [4:0] trim  = '0;
  logic [8:0] selen, hold;
  logic       clamp, inj_en, meas_en, frame, valid;
  logic [3:0] inj_code, pix;
  logic [4:0] trim_q;

  int failures        = 0;
  int unknown_outputs = 0;

  kaimir_seq dut (
    .CLK(clk), .RST_N(rst_n), .TEST(test), .MEAS(meas), .TCODE(tcode), .TRIM(trim),
    .SELEN(selen), .HOLD(hold), .CLAMP(clamp), .INJ_EN(inj_en), .INJ_CODE(inj_code),
    .MEAS_EN(meas_en), .TRIM_Q(trim_q), .PIX(pix), .FRAME(frame), .VALID(valid)
  );

  // Reference model
  // Counts edges since release and keeps the latched settings and the frame
  // number of their last change.
  int  edges;
  int  change_frame;
  logic [10:0] model_set;
  logic [35:0] at_rise;

  // Start counts, independent of the model
  int  invalid_frames;
  int  first_valid_edge;
  int  clamp_slots;
  int  first_hold_edge;

  function automatic int model_slot(int e);
    return (e + 8) % 10;
  endfunction

  function automatic int model_frame(int e);
    return e < 2 ? 0 : (e - 2) / 10 + 1;
  endfunction

  // Clamp state through the first frame, up to its blank slot
  function automatic logic model_clamp(int e);
    return e <= CLAMP_EDGES;
  endfunction

  task automatic check(string what, logic ok);
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s at %0t ns (edge %0d)", what, $time, edges);
    end
  endtask

  function automatic logic [35:0] outputs();
    return {selen, hold, clamp, inj_en, inj_code, meas_en, trim_q, pix, frame, valid};
  endfunction

  task automatic count_unknown();
    logic [35:0] all;
    all = outputs();
    for (int i = 0; i < 36; i++)
      if ($isunknown(all[i])) unknown_outputs++;
    check("no unknown output", !$isunknown(all));
  endtask

  task automatic check_slot();
    int s, f;
    logic [8:0] want_sel, want_hold;
    logic       want_valid;
    s = model_slot(edges);
    f = model_frame(edges);
    want_sel  = model_clamp(edges) ? '1 : s < 9 ? 9'(1) << s : '0;
    want_hold = '0;
    for (int k = 0; k < 9; k++)
      if (!model_clamp(edges)
          && (s == k || (s == k + 1 && !model_clamp(edges - 1))))
        want_hold[k] = 1'b1;
    want_valid = s != 9 && f > 6 && !(s == 8 && f <= change_frame + 2);

    check("reset held in blank and clamp", clamp === (s == 9 || model_clamp(edges)));
    check("slot order",     pix === 4'(s));
    if (!model_clamp(edges))
      check("one-hot SELEN", $countones(selen) == (s < 9 ? 1 : 0));
    check("SELEN",          selen === want_sel);
    check("HOLD window",    hold === want_hold);
    check("FRAME",          frame === (s == 0));
    check("VALID",          valid === want_valid);
    check("latched",        {inj_en, meas_en, inj_code, trim_q} === model_set);
  endtask

  always #(HALF) clk = ~clk;

  // Model update at each rise
  always @(posedge clk) begin
    if (rst_n) begin
      if (edges > 1 && model_slot(edges) == 8) begin
        if ({test, meas, tcode} !== model_set[10:5])
          change_frame = model_frame(edges);
        model_set = {test, meas, tcode, trim};
      end
      edges++;
    end
  end

  // Outputs move at the rise only
  always @(posedge clk) begin
    #(HALF / 2);
    at_rise = outputs();
  end

  // Check in the middle of each select phase
  always @(negedge clk) begin
    if (rst_n && edges > 0) begin
      count_unknown();
      check("no change at the fall", outputs() === at_rise);
      check_slot();
      if (valid === 1'b1 && first_valid_edge < 0)
        first_valid_edge = edges;
      if (pix === 4'd9 && edges > 1 && first_valid_edge < 0)
        invalid_frames++;
      if (clamp === 1'b1 && selen === '1 && hold === '0 && first_hold_edge < 0)
        clamp_slots++;
      if (hold !== '0 && first_hold_edge < 0)
        first_hold_edge = edges;
      if (model_slot(edges) == 9 && edges > 1)
        check("latch instant", {inj_en, meas_en, inj_code, trim_q} === model_set);
    end
  end

  // Stimulus
  task automatic apply_reset(int cycles);
    rst_n = 1'b0;
    #(HALF / 3);
    count_unknown();
    check("clamp in reset", clamp === 1'b1 && selen === '1 && hold === '0 && valid === 1'b0);
    repeat (cycles) @(posedge clk);
    #(HALF / 3);
    count_unknown();
    check("clamp held", clamp === 1'b1 && selen === '1 && hold === '0 && valid === 1'b0);
    @(negedge clk);
    edges            = 0;
    change_frame     = -10;
    model_set        = '0;
    invalid_frames   = 0;
    first_valid_edge = -1;
    clamp_slots      = 0;
    first_hold_edge  = -1;
    rst_n            = 1'b1;
  endtask

  // Clamp through one frame, six whole frames without VALID, then pixel 0
  // of the seventh
  task automatic check_start();
    check("clamp slots",        clamp_slots == CLAMP_EDGES);
    check("first held slot",    first_hold_edge == CLAMP_EDGES + 2);
    check("six invalid frames", invalid_frames == 6);
    check("first valid slot",   first_valid_edge == 2 + 6 * 10);
  endtask

  task automatic set_inputs(logic t, logic m, logic [3:0] c, logic [4:0] r);
    @(negedge clk);
    #(HALF / 2);
    {test, meas, tcode, trim} = {t, m, c, r};
  endtask

  initial begin
    test  = 1'bx; meas = 1'bx; tcode = 'x; trim = 'x;
    $timeformat(-9, 0, " ns", 0);
    #(HALF / 5);
    apply_reset(3);
    {test, meas, tcode, trim} = '0;

    // Six-frame start and steady frames
    repeat (10 * 9) @(posedge clk);
    check_start();

    // Test settings change in mid-frame
    set_inputs(1'b1, 1'b0, 4'd8, 5'd16);
    repeat (10 * 4) @(posedge clk);
    set_inputs(1'b1, 1'b0, 4'd12, 5'd16);
    repeat (10 * 4) @(posedge clk);

    // Change in slot 8, just before the latch instant
    wait (pix == 4'd8);
    set_inputs(1'b1, 1'b1, 4'd12, 5'd3);
    repeat (10 * 4) @(posedge clk);

    // Trim alone keeps slot 8 valid
    set_inputs(1'b1, 1'b1, 4'd12, 5'd31);
    repeat (10 * 3) @(posedge clk);

    // Reset in mid-frame, in the reset phase and then in the select phase
    wait (pix == 4'd4);
    #(HALF / 2);
    apply_reset(2);
    repeat (10 * 8) @(posedge clk);
    check_start();
    wait (pix == 4'd6);
    @(negedge clk);
    #(HALF / 2);
    apply_reset(1);
    repeat (10 * 8) @(posedge clk);
    check_start();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
