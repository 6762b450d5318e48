// ringclock_ctrl: start-up and lock logic of ringclock (REFCK domain, async rst_n).
module ringclock_ctrl (
  input  logic       refck,
  input  logic       rst_n,
  input  logic       cntck,       // f_out / 8 from div's counting chain, gated by cnten
  input  logic       cntq1,       // the chain's f/4 and f/2 stages, read while it stands still
  input  logic       cntq0,
  input  logic       flag,        // PFD: divided edge outside the dead zone
  input  logic       sserr,       // sscmp: held voltage outside +-T
  input  logic       cmpa,        // sscmp: held voltage above T
  input  logic       sgn,         // sscmp: held voltage above zero
  input  logic       vclo, vchi,  // vmon window comparators
  input  logic [2:0] nsel_strap,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic [4:0] pcode,
  output logic [7:0] onull,       // sscp input offset null, offset binary (128 = none), 2.5 mV a step
  output logic [6:0] thr,         // sscmp threshold, offset binary (64 = 0), VDD / 128 a step
  output logic [2:0] nsel,
  output logic       ssen, fllen, dzw,
  output logic [1:0] frc,
  output logic       pre, cnten, pcal, psgn, lock, cal_fail
);
  localparam int W = 12;
  // two-flop synchronisers for the analog comparators' outputs
  logic [5:0] s1, s2;
  always_ff @(posedge refck or negedge rst_n)
    if (!rst_n) begin s1 <= '0; s2 <= '0; end
    else begin s1 <= {flag, sserr, vclo, vchi, cmpa, sgn}; s2 <= s1; end
  logic flag_s, sserr_s, vclo_s, vchi_s, cmpa_s, sgn_s;
  assign {flag_s, sserr_s, vclo_s, vchi_s, cmpa_s, sgn_s} = s2;

  logic band_ov, pcode_ov, nsel_wr;
  logic [4:0] band_val, pcode_val, bs_band, seq_band, tr_pcode;
  logic bs_start, bs_busy, bs_done, bs_fail, bs_fc_start;
  logic tr_start, tr_busy, tr_done, tr_fail, tr_fc_start, win_en;
  logic fc_done, fc_tmo, fc_busy, ld_en, ld_restart, lost, searching;
  logic rn_sel, rn_mask, rn_up, rn_dn, abort;
  logic [7:0] tr_len;
  logic [W-1:0] fc_count, bs_fcount;
  logic [W:0]   fc_cycles;
  logic bs_fvalid;

  regs u_regs (.clk(refck), .rst_n, .addr, .wdata, .we, .rdata, .nsel_strap,
    .lock, .cal_fail, .ssen, .band, .pcode, .band_ov, .pcode_ov, .band_val,
    .pcode_val, .nsel, .nsel_wr);

  freq_count #(.W(W)) u_fc (.clk(refck), .rst_n, .cntck, .cntq1, .cntq0,
    .start(bs_fc_start | tr_fc_start), .abort, .len(tr_busy ? tr_len : 8'd8), .cnten,
    .busy(fc_busy), .done(fc_done), .tmo(fc_tmo), .count(fc_count), .cycles(fc_cycles));

  band_search #(.W(W)) u_bs (.clk(refck), .rst_n, .start(bs_start), .abort, .nsel,
    .band(bs_band), .busy(bs_busy), .done(bs_done), .fail(bs_fail),
    .fcount(bs_fcount), .fvalid(bs_fvalid),
    .fc_start(bs_fc_start), .fc_done, .fc_tmo, .fc_count);

  bw_trim #(.W(W)) u_tr (.clk(refck), .rst_n, .start(tr_start), .abort, .nsel,
    .cmid(bs_fcount), .cmid_ok(bs_fvalid && !band_ov), .cmpa(cmpa_s),
    .rn_sel, .rn_up, .rn_dn, .pcal, .psgn, .pcode(tr_pcode), .onull, .thr, .win_en,
    .busy(tr_busy), .done(tr_done), .fail(tr_fail),
    .fc_start(tr_fc_start), .fc_len(tr_len), .fc_done, .fc_tmo, .fc_count, .fc_cycles);

  renull u_rn (.clk(refck), .rst_n, .en(lock && !tr_busy), .sgn(sgn_s), .sel(rn_sel),
    .mask(rn_mask), .up(rn_up), .dn(rn_dn));

  seq u_seq (.clk(refck), .rst_n, .restart(nsel_wr), .band_ov, .pcode_ov,
    .bs_done, .bs_fail, .bs_band, .tr_done, .tr_fail, .lock, .vclo(vclo_s),
    .vchi(vchi_s), .abort, .bs_start, .tr_start, .ld_en, .ld_restart, .band(seq_band),
    .pre, .frc, .fllen, .cal_fail, .searching);

  lock_det u_ld (.clk(refck), .rst_n, .en(ld_en), .restart(ld_restart),
    .flag(flag_s), .sserr(sserr_s), .win_en, .mask(rn_mask), .dzw, .ssen, .lock, .lost);

  assign band  = band_ov ? band_val : (searching ? bs_band : seq_band);
  assign pcode = pcode_ov ? pcode_val : tr_pcode;
  logic unused;
  assign unused = &{1'b0, bs_busy, fc_busy, lost};
endmodule
