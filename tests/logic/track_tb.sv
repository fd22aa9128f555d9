// Icarus check of pll_ctl's tracking code and pump current code.
`timescale 1ns/1ps

module track_tb;

  localparam int  SETTLE     = 16;        // TRACK_SETTLE of the device under test
  localparam real CLK_PERIOD = 12.860;
  localparam real LATENCY    = 0.2;       // div_rst release to the first fb_half edge
  localparam int  EDGE_LIMIT = 200000;    // whole run, in clk_ctl edges
  localparam int  LOCK_LIMIT = 2000;      // reset, start write or gap to lock

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] STATUS = 4'd2;
  localparam logic [3:0] CLEAR  = 4'd3;
  localparam logic [3:0] TRACK  = 4'd7;
  localparam logic [3:0] ICP    = 4'd8;

  localparam logic [7:0] START       = 8'h01;
  localparam logic [7:0] AUTO_RECAL  = 8'h02;
  localparam logic [7:0] FORCE_BAND  = 8'h04;
  localparam logic [7:0] MONITOR_EN  = 8'h08;

  // DEVICE UNDER TEST

  logic       clk_ctl   = 1'b0;
  logic       fb_half   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       wide      = 1'b0;
  logic       vint_hi   = 1'b0;
  logic       vint_lo   = 1'b0;
  logic [3:0] reg_addr  = STATUS;
  logic       reg_write = 1'b0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] track;
  logic [1:0] icp;
  logic       bias_en, osc_en, tail_fast, hold, cp_en, div_rst, lock;

  pll_ctl #(
    .TRACK_SETTLE (SETTLE)
  ) u_dut (
    .clk_ctl   (clk_ctl),
    .fb_half   (fb_half),
    .rst_n     (rst_n),
    .wide      (wide),
    .vint_hi   (vint_hi),
    .vint_lo   (vint_lo),
    .reg_addr  (reg_addr),
    .reg_write (reg_write),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .bias_en   (bias_en),
    .osc_en    (osc_en),
    .tail_fast (tail_fast),
    .band      (band),
    .track     (track),
    .icp       (icp),
    .hold      (hold),
    .cp_en     (cp_en),
    .div_rst   (div_rst),
    .lock      (lock)
  );

  // REFERENCE

  // clk_ctl stops where it stands while ref_running is low, as it does when
  // the reference stops.
  logic ref_running = 1'b1;
  int   edges       = 0;
  int   searches    = 0;

  initial forever begin
    #(CLK_PERIOD / 2);
    if (ref_running) clk_ctl = !clk_ctl;
  end

  always @(posedge clk_ctl) begin
    edges++;
    if (edges > EDGE_LIMIT) $fatal(1, "track_tb ran past %0d clk_ctl edges", EDGE_LIMIT);
  end

  always @(posedge hold) searches++;

  // OSCILLATOR AND DIVIDER

  // During a search the oscillator is 1% fast on the target band and below
  // and 1% slow above it, in steps of 2% a band, so the search ends on the
  // target. With the pump on, fb_half runs at the clk_ctl rate.
  int target_band = 7;

  function automatic real fb_period();
    if (cp_en) return CLK_PERIOD;
    return CLK_PERIOD * (1.0 + 0.02 * (real'(band) - real'(target_band) - 0.5));
  endfunction

  initial forever begin
    wait (div_rst === 1'b0);
    fork : divider_running
      begin
        #(LATENCY);
        forever begin
          fb_half = 1'b1;
          #(fb_period() / 2);
          fb_half = 1'b0;
          #(fb_period() / 2);
        end
      end
      wait (div_rst !== 1'b0);
    join_any
    disable divider_running;
    fb_half = 1'b0;
  end

  // CHECKS AND PORT ACCESS

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (%0.1f ns, clk_ctl edge %0d, code %0d)", what, $realtime, edges, track);
    end
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(negedge clk_ctl);
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ctl);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ctl);
    reg_write = 1'b0;
    reg_wdata = 8'h00;
    reg_addr  = STATUS;
  endtask

  // The read port is combinational, so the value is taken just after the
  // address moves and the address is put back.
  logic [7:0] value;

  task automatic read_reg(input logic [3:0] address);
    reg_addr = address;
    #0.01;
    value    = reg_rdata;
    reg_addr = STATUS;
  endtask

  task automatic expect_reg(input logic [3:0] address, input logic [7:0] mask, input logic [7:0] expected,
                            input string what);
    read_reg(address);
    check((value & mask) == expected, $sformatf("%s: address %0d reads %02h", what, address, value));
  endtask

  // Called on a falling edge. Counts the rising edges until the code moves.
  task automatic edges_to_step(input int limit, output int count);
    logic [4:0] start;
    start = track;
    count = 0;
    while (track == start && count < limit) begin
      @(negedge clk_ctl);
      count++;
    end
  endtask

  task automatic wait_lock(input string what);
    int count;
    count = 0;
    while (lock !== 1'b1 && count < LOCK_LIMIT) begin
      @(negedge clk_ctl);
      count++;
    end
    check(lock === 1'b1, {what, ": lock within the limit"});
  endtask

  // One step in the direction asked, the first TRACK_SETTLE + 2 edges after
  // the pin (two synchroniser stages), then the code is checked.
  task automatic step_from_pin(input bit up, input string what);
    int         count;
    logic [4:0] start;
    @(negedge clk_ctl);
    start = track;
    if (up) vint_hi = 1'b1;
    else vint_lo = 1'b1;
    edges_to_step(SETTLE + 3, count);
    check(count == SETTLE + 2, $sformatf("%s: first step %0d edges after the pin, expected %0d", what, count, SETTLE + 2));
    check(track == (up ? start + 5'd1 : start - 5'd1), $sformatf("%s: code %0d after one step from %0d", what, track, start));
  endtask

  task automatic next_step(input bit up, input string what);
    int         count;
    logic [4:0] start;
    start = track;
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE, $sformatf("%s: step %0d edges after the last, expected %0d", what, count, SETTLE));
    check(track == (up ? start + 5'd1 : start - 5'd1), $sformatf("%s: code %0d after a step from %0d", what, track, start));
  endtask

  task automatic release_pins();
    @(negedge clk_ctl);
    vint_hi = 1'b0;
    vint_lo = 1'b0;
    wait_edges(3);
  endtask

  task automatic held_for(input int count, input string what);
    logic [4:0] start;
    bit         moved;
    start = track;
    moved = 1'b0;
    repeat (count) begin
      @(negedge clk_ctl);
      if (track != start) moved = 1'b1;
    end
    check(!moved, {what, ": code held"});
  endtask

  // Drives one comparator until the code reaches the end.
  task automatic run_to_end(input bit up);
    int count;
    @(negedge clk_ctl);
    if (up) vint_hi = 1'b1;
    else vint_lo = 1'b1;
    count = 0;
    while (track != (up ? 5'd31 : 5'd0) && count < 40 * SETTLE) begin
      @(negedge clk_ctl);
      count++;
    end
  endtask

  // A start write with the code moved off mid-scale, then the band and icp
  // checked at the search and after lock.
  task automatic calibrate(input int target, input logic [1:0] expected, input string what);
    logic [1:0] icp_start;
    bit         icp_moved;
    int         count;
    target_band = target;
    step_from_pin(1'b1, {what, ": step before the start write"});
    release_pins();
    icp_start = icp;
    write_reg(CTRL, MONITOR_EN | START);
    @(negedge clk_ctl);
    check(hold === 1'b1 && track == 5'd16, {what, ": search with the code at 16"});
    icp_moved = 1'b0;
    count = 0;
    while (hold === 1'b1 && count < LOCK_LIMIT) begin
      if (icp != icp_start) icp_moved = 1'b1;
      @(negedge clk_ctl);
      count++;
    end
    check(!icp_moved, {what, ": icp held through the search"});
    check(icp == expected, $sformatf("%s: icp %0d when the band is chosen, expected %0d", what, icp, expected));
    wait_lock(what);
    check(band == 4'(target), $sformatf("%s: band %0d", what, band));
    read_reg(ICP);
    check(value == {6'd0, expected}, $sformatf("%s: ICP reads %02h", what, value));
  endtask

  // Stops the reference for 1 us with vint_hi high, then expects the code to
  // hold until a full count after relock.
  task automatic reference_gap(input string what);
    logic [4:0] start;
    int         count;
    start = track;
    ref_running = 1'b0;
    repeat (20) begin
      #50;
      check(track == start, {what, ": code held in the gap"});
    end
    check(lock === 1'b0, {what, ": lock falls in the gap"});
    ref_running = 1'b1;
    held_for(3, {what, ": first edges after the gap"});
    wait_lock(what);
    check(track == start, {what, ": code unchanged over the gap"});
    expect_reg(STATUS, 8'h10, 8'h10, {what, ": ref_lost"});
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE && track == start + 5'd1, $sformatf("%s: step %0d edges after lock", what, count));
  endtask

  // CASES

  int         count;
  int         window_before;
  logic [4:0] code;

  initial begin
    #1 rst_n = 1'b0;
    #(5 * CLK_PERIOD) rst_n = 1'b1;
    wait_edges(8);
    write_reg(CTRL, MONITOR_EN);

    // Reset values
    expect_reg(TRACK, 8'hff, 8'h90, "after reset");
    expect_reg(ICP, 8'hff, 8'h02, "after reset");
    check(track == 5'd16 && icp == 2'd2, "track 16 and icp 2 after reset");
    for (int address = 9; address < 16; address++) expect_reg(4'(address), 8'hff, 8'h00, "unused");
    wait_lock("cold start");
    check(band == 4'd7 && icp == 2'd2, "cold start on band 7 with icp 2");
    expect_reg(STATUS, 8'hff, 8'h03, "in lock");

    // Step at each window edge
    step_from_pin(1'b1, "vint_hi");
    next_step(1'b1, "vint_hi");
    release_pins();
    held_for(3 * SETTLE, "vint_hi released");
    check(track == 5'd18, "two steps up");
    step_from_pin(1'b0, "vint_lo");
    next_step(1'b0, "vint_lo");
    next_step(1'b0, "vint_lo");
    release_pins();
    held_for(3 * SETTLE, "vint_lo released");
    check(track == 5'd15, "three steps down");

    // Both comparators high
    @(negedge clk_ctl);
    vint_hi = 1'b1;
    vint_lo = 1'b1;
    held_for(3 * SETTLE, "both comparators high");
    release_pins();

    // A change of direction restarts the count
    @(negedge clk_ctl);
    vint_hi = 1'b1;
    wait_edges(SETTLE - 4);
    vint_hi = 1'b0;
    vint_lo = 1'b1;
    edges_to_step(SETTLE + 3, count);
    check(count == SETTLE + 2 && track == 5'd14, $sformatf("direction change: step down %0d edges later", count));
    release_pins();

    // Enable bit, with the other bits of the write ignored
    write_reg(TRACK, 8'h7f);
    expect_reg(TRACK, 8'hff, 8'h0e, "tracking disabled");
    @(negedge clk_ctl);
    vint_hi = 1'b1;
    held_for(3 * SETTLE, "tracking disabled");
    write_reg(TRACK, 8'h80);
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE && track == 5'd15, $sformatf("enabled again: step %0d edges after the write", count));
    release_pins();

    // Lock low
    @(negedge clk_ctl);
    vint_hi = 1'b1;
    wide    = 1'b1;
    wait_edges(6);
    check(lock === 1'b0, "wide reads drop lock");
    held_for(3 * SETTLE, "lock low");
    wide = 1'b0;
    wait_lock("relock after wide");
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE && track == 5'd16, $sformatf("after relock: step %0d edges after lock", count));
    release_pins();

    // Reference gaps, one with the count half way and one three edges before
    // a step, which the return's loss_event must stop
    @(negedge clk_ctl);
    vint_hi = 1'b1;
    wait_edges(SETTLE / 2 + 2);
    reference_gap("gap half way");
    wait_edges(SETTLE - 3);
    reference_gap("gap before a step");
    release_pins();

    // Ends without auto_recal
    write_reg(CLEAR, 8'hf8);
    run_to_end(1'b1);
    expect_reg(TRACK, 8'hff, 8'hdf, "code at 31");
    expect_reg(STATUS, 8'hff, 8'h03, "code at 31");
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE + 1 && track == 5'd31, "code stays at 31");
    expect_reg(STATUS, 8'hff, 8'h83, "step asked above 31");
    check(hold === 1'b0 && cp_en === 1'b1 && searches == 1, "no search without auto_recal");
    release_pins();
    write_reg(CLEAR, 8'h80);
    expect_reg(STATUS, 8'hff, 8'h03, "CLEAR bit 7");
    run_to_end(1'b0);
    expect_reg(TRACK, 8'hff, 8'ha0, "code at 0");
    wait_edges(SETTLE);
    check(track == 5'd0 && searches == 1, "code stays at 0 and no search without auto_recal");
    expect_reg(STATUS, 8'hff, 8'h83, "step asked below 0");
    release_pins();

    // CLEAR during tracking, with phase_err set and the monitor running
    @(negedge clk_ctl);
    wide = 1'b1;
    @(negedge clk_ctl);
    wide = 1'b0;
    wait_edges(3);
    step_from_pin(1'b1, "before CLEAR");
    wait_edges(SETTLE / 2 - 2);
    window_before = u_dut.window_cycle;
    code = track;
    check(u_dut.armed && u_dut.monitor_en, "monitor running before CLEAR");
    write_reg(CLEAR, 8'h80);
    expect_reg(STATUS, 8'hff, 8'h43, "CLEAR bit 7 during tracking");
    check(track == code, "CLEAR leaves the code");
    check(u_dut.window_cycle == (window_before + 2) % 512,
          $sformatf("monitor window at %0d after CLEAR, from %0d", u_dut.window_cycle, window_before));
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE / 2 && track == code + 5'd1, $sformatf("CLEAR leaves the count: step %0d edges later", count));
    release_pins();
    write_reg(CLEAR, 8'h40);

    // Ends with auto_recal, vint_hi held through the search
    write_reg(CTRL, MONITOR_EN | AUTO_RECAL);
    run_to_end(1'b1);
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE, $sformatf("above 31: calibration %0d edges after the last step", count));
    check(hold === 1'b1 && track == 5'd16 && searches == 2, "above 31: a search starts with the code at 16");
    expect_reg(STATUS, 8'hff, 8'h80, "search after a step asked above 31");
    wait_lock("relock after the end above");
    check(band == 4'd7 && track == 5'd16, "band 7 and code 16 after the search");
    release_pins();
    write_reg(CLEAR, 8'h80);
    run_to_end(1'b0);
    edges_to_step(SETTLE + 1, count);
    check(count == SETTLE, $sformatf("below 0: calibration %0d edges after the last step", count));
    check(hold === 1'b1 && track == 5'd16 && searches == 3, "below 0: a search starts with the code at 16");
    expect_reg(STATUS, 8'hff, 8'h80, "search after a step asked below 0");
    release_pins();
    wait_lock("relock after the end below");
    write_reg(CTRL, MONITOR_EN);
    write_reg(CLEAR, 8'h80);

    // icp from the band
    calibrate(3, 2'd2, "band 3");
    calibrate(5, 2'd2, "band 5");
    calibrate(6, 2'd1, "band 6");
    calibrate(7, 2'd2, "band 7");
    calibrate(9, 2'd2, "band 9");
    calibrate(10, 2'd3, "band 10");
    calibrate(14, 2'd3, "band 14");

    // icp forced, taken only at a calibration
    write_reg(ICP, 8'h80);
    check(icp == 2'd3, "a forced code waits for the next calibration");
    expect_reg(ICP, 8'hff, 8'h83, "forced code written");
    write_reg(CTRL, MONITOR_EN | START);
    @(negedge clk_ctl);
    check(icp == 2'd0 && hold === 1'b1, "forced code 0 at the calibration start");
    wait_lock("forced icp");
    check(band == 4'd14 && icp == 2'd0, "band 14 with icp forced to 0");
    expect_reg(ICP, 8'hff, 8'h80, "icp forced to 0");
    write_reg(ICP, 8'h81);
    write_reg(BAND, 8'h04);
    check(icp == 2'd0, "icp unchanged by the write");
    write_reg(CTRL, MONITOR_EN | FORCE_BAND | START);
    wait_edges(2);
    wait_lock("forced band and icp");
    check(band == 4'd4 && icp == 2'd1, "forced band 4 with icp forced to 1");
    expect_reg(ICP, 8'hff, 8'h81, "icp forced to 1");
    write_reg(ICP, 8'h00);
    write_reg(BAND, 8'h0c);
    write_reg(CTRL, MONITOR_EN | FORCE_BAND | START);
    wait_edges(2);
    wait_lock("forced band");
    check(band == 4'd12 && icp == 2'd3, "forced band 12 gives icp 3");
    expect_reg(ICP, 8'hff, 8'h03, "icp from forced band 12");
    write_reg(CTRL, MONITOR_EN);
    calibrate(9, 2'd2, "band 9 after forcing");

    // Reset during tracking
    write_reg(ICP, 8'h83);
    write_reg(TRACK, 8'h00);
    write_reg(CLEAR, 8'hf8);
    write_reg(TRACK, 8'h80);
    step_from_pin(1'b1, "before reset");
    next_step(1'b1, "before reset");
    wait_edges(SETTLE / 2);
    rst_n = 1'b0;
    #1;
    check(track == 5'd16 && icp == 2'd2, "reset returns the code to 16 and icp to 2");
    release_pins();
    rst_n = 1'b1;
    wait_edges(8);
    write_reg(CTRL, MONITOR_EN);
    expect_reg(TRACK, 8'hff, 8'h90, "after a reset in tracking");
    expect_reg(ICP, 8'hff, 8'h02, "after a reset in tracking");
    wait_lock("lock after reset");
    check(band == 4'd9 && track == 5'd16 && icp == 2'd2, "band 9, code 16 and icp 2 after reset");

    $display("track_tb: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "track_tb failed");
    $finish(0);
  end

endmodule
