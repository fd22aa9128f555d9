// pll_ctl packed into one input and one output vector for ngspice's d_cosim.
//
// vlnggen lists a Verilated module's ports in its own order, so the bench sees
// exactly two vectors here and the bit order below is the only contract. Index 0
// of a d_cosim port list is the most significant bit of the vector.
//
// BIAS_WAIT is cut from 56 cycles to 3 for the loop bench's settling run only.
// ptat_bias is on from the start of that run, so the 0.72 us wait would only add
// idle simulation. Three cycles still let the bench write BAND and CTRL before the
// sequencer leaves its bias wait, whichever reference edges clk_ctl follows.
// SETTLE_WAIT is cut from 8 to its least value of 2 for the same reason, because
// the behavioural oscillator has no bank plates to settle before the loop closes.
// OSC_WAIT is cut from 28 to 1 so that it stays below the cut BIAS_WAIT. The
// behavioural oscillator runs from the start and has no tail filter, so osc_en
// and tail_fast time nothing in that run. The settling run ties vint_hi and
// vint_lo low, so track stays at 16 there.
module pll_ctl_cosim (
  input  [18:0] stimulus,   // clk_ctl fb_half rst_n wide vint_hi vint_lo reg_addr[3:0] reg_write reg_wdata[7:0]
  output [25:0] response    // reg_rdata[7:0] bias_en osc_en tail_fast band[3:0] hold cp_en div_rst lock track[4:0] icp[1:0]
);

  wire [7:0] reg_rdata;
  wire [3:0] band;
  wire [4:0] track;
  wire [1:0] icp;
  wire       bias_en;
  wire       osc_en;
  wire       tail_fast;
  wire       hold;
  wire       cp_en;
  wire       div_rst;
  wire       lock;

  pll_ctl #(
    .BIAS_WAIT   (3),
    .OSC_WAIT    (1),
    .SETTLE_WAIT (2)
  ) controller (
    .clk_ctl   (stimulus[18]),
    .fb_half   (stimulus[17]),
    .rst_n     (stimulus[16]),
    .wide      (stimulus[15]),
    .vint_hi   (stimulus[14]),
    .vint_lo   (stimulus[13]),
    .reg_addr  (stimulus[12:9]),
    .reg_write (stimulus[8]),
    .reg_wdata (stimulus[7:0]),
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

  assign response = {reg_rdata, bias_en, osc_en, tail_fast, band, hold, cp_en, div_rst, lock, track, icp};

endmodule
