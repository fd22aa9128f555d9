// Icarus check that no pll_ctl output is unknown after reset.
`timescale 1ns/1ps

module reset_tb;

  localparam int  PHASES     = 18;
  localparam int  CYCLES     = 500;       // clk_ctl edges checked after each release
  localparam int  OUTPUTS    = 26;
  localparam real CLK_PERIOD = 12.860;    // 77.76 MHz
  localparam real FB_PERIOD  = 12.577;    // unrelated to clk_ctl
  localparam real FB_START   = 3.1;
  localparam real FIRST_EDGE = CLK_PERIOD / 2 + 15 * CLK_PERIOD;

  // CLOCKS AND INPUTS

  logic             clk_ctl   = 1'b0;
  logic             fb_half   = 1'b0;
  logic             wide      = 1'b0;
  logic             vint_hi   = 1'b0;
  logic             vint_lo   = 1'b0;
  logic [3:0]       reg_addr  = 4'd0;
  logic             reg_write = 1'b0;
  logic [7:0]       reg_wdata = 8'h00;
  logic [PHASES-1:0] rst_n    = '0;
  logic [15:0]      pattern   = 16'hace1;

  always #(CLK_PERIOD / 2) clk_ctl = !clk_ctl;

  initial begin
    #(FB_START);
    forever #(FB_PERIOD / 2) fb_half = !fb_half;
  end

  // Register port walks every address with writes held off, so no register
  // is loaded before it is read. wide and the window comparators follow a
  // pseudo-random pattern.
  always @(negedge clk_ctl) begin
    pattern   <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    wide      <= pattern[0];
    vint_hi   <= pattern[3];
    vint_lo   <= pattern[6] && !pattern[3];
    reg_addr  <= reg_addr + 4'd1;
    reg_wdata <= pattern[15:8];
  end

  // RELEASE TIMES

  // Sixteen releases spread over one clk_ctl period, starting on a rising
  // edge, and two more exactly on a rising and a falling edge of fb_half.
  function automatic real release_time(input int i);
    if (i < 16) return FIRST_EDGE + i * CLK_PERIOD / 16;
    return FB_START + (i == 16 ? 16.0 : 16.5) * FB_PERIOD;
  endfunction

  for (genvar i = 0; i < PHASES; i++) begin : g_release
    initial begin
      #(release_time(i));
      rst_n[i] = 1'b1;
    end
  end

  // DEVICES UNDER TEST

  logic [OUTPUTS-1:0] outputs [PHASES];

  for (genvar i = 0; i < PHASES; i++) begin : g_dut
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [4:0] track;
    logic [1:0] icp;
    logic       bias_en, osc_en, tail_fast, hold, cp_en, div_rst, lock;

    pll_ctl u_dut (
      .clk_ctl   (clk_ctl),
      .fb_half   (fb_half),
      .rst_n     (rst_n[i]),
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

    assign outputs[i] = {icp, track, reg_rdata, band, bias_en, osc_en, tail_fast, hold, cp_en, div_rst, lock};
  end

  function automatic real phase(input real t, input real first_rise, input real period);
    real cycles;
    cycles = (t - first_rise) / period;
    cycles = cycles - $floor(cycles + 1e-6);
    return cycles < 0.0 ? 0.0 : cycles;
  endfunction

  // UNKNOWN COUNT

  logic [OUTPUTS-1:0] seen_unknown = '0;
  int                 edges [PHASES];
  logic [OUTPUTS-1:0] unknown_bits [PHASES];
  logic [PHASES-1:0]  searched = '0;

  initial for (int i = 0; i < PHASES; i++) begin
    edges[i] = 0;
    unknown_bits[i] = '0;
  end

  // Sampled on the rising edge, before the design updates, which is what a
  // clk_ctl flop downstream would take.
  always @(posedge clk_ctl) begin
    for (int i = 0; i < PHASES; i++) begin
      if (rst_n[i] && $realtime > release_time(i) && edges[i] < CYCLES) begin
        for (int b = 0; b < OUTPUTS; b++) begin
          if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) begin
            unknown_bits[i][b] = 1'b1;
            seen_unknown[b]    = 1'b1;
          end
        end
        if (outputs[i][5] === 1'b1 && outputs[i][1] === 1'b0) searched[i] = 1'b1;
        edges[i]++;
      end
    end
  end

  // REPORT

  initial begin
    int total;
    real last_release;

    last_release = 0.0;
    for (int i = 0; i < PHASES; i++) if (release_time(i) > last_release) last_release = release_time(i);
    #(last_release + (CYCLES + 2) * CLK_PERIOD);

    for (int i = 0; i < PHASES; i++) begin
      if (edges[i] != CYCLES) $fatal(1, "release %0d saw %0d clk_ctl edges, not %0d", i, edges[i], CYCLES);
      if ($test$plusargs("phases")) begin
        $display("release %2d at %8.3f ns, clk_ctl phase %.3f, fb_half phase %.3f, unknown bits %b, race run %b",
                 i, release_time(i),
                 phase(release_time(i), CLK_PERIOD / 2, CLK_PERIOD),
                 phase(release_time(i), FB_START + FB_PERIOD / 2, FB_PERIOD),
                 unknown_bits[i], searched[i]);
      end
    end

    total = 0;
    for (int b = 0; b < OUTPUTS; b++) if (seen_unknown[b]) total++;
    $display("reset_unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule
