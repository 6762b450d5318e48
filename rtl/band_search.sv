// band_search: binary search over BAND[4:0], MSB first, with VCTRL forced to VMID.
// Each trial settles 2 REFCK cycles, then counts 8 cycles at f/2 (freq_count); the
// target is 4N counts (f = N f_ref gives f/2 x 8 T_ref = 4N). A bit is kept when the
// count is at or below target. The final band is the last trial whose bit was kept,
// so its count is already known: more than TOL_PCT off target, or a count with no
// CNTCK edge, is cal_fail. Only when no bit was kept is band 0 counted once more. The
// final band's count (C_mid: VMID, 8 cycles) is kept for the trim's offset and beat.
module band_search #(
  parameter int W       = 12,
  parameter int TOL_PCT = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         abort,    // back to idle, no result
  input  logic [2:0]   nsel,
  output logic [4:0]   band,
  output logic         busy,
  output logic         done,     // pulse
  output logic         fail,     // pulse, with done
  output logic [W-1:0] fcount,   // C_mid: the final band's count
  output logic         fvalid,   // fcount is a finished search's
  // to freq_count
  output logic         fc_start,
  input  logic         fc_done,
  input  logic         fc_tmo,
  input  logic [W-1:0] fc_count
);
  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} st_t;
  st_t        st;
  logic [4:0] keep;
  logic [2:0] bitn;    // 4..0 trial bits, 5 = final check
  logic       s;
  logic [W-1:0] target;
  logic [W-1:0] kcnt;     // count of the last trial whose bit was kept
  logic         kept;
  logic [4:0]   keep_n;
  logic [W-1:0] cnt_n;

  assign target = (W'(nsel) + W'(12)) << 2;
  assign kept   = (fc_count <= target);
  assign keep_n = kept ? (keep | (5'd1 << bitn)) : keep;
  assign cnt_n  = kept ? fc_count : kcnt;

  function automatic logic off_target(input logic [W-1:0] c, input logic [W-1:0] t);
    logic [W-1:0] e;
    e = (c > t) ? c - t : t - c;
    return (32'(e) * 100) > (32'(t) * TOL_PCT);
  endfunction

  always_comb begin
    band = keep;
    if (bitn <= 3'd4) band = keep | (5'd1 << bitn);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; keep <= '0; bitn <= 3'd5; s <= 1'b0; kcnt <= '0; fcount <= '0;
      fvalid <= 1'b0; done <= 1'b0; fail <= 1'b0;
    end else begin
      done <= 1'b0; fail <= 1'b0;
      if (abort) begin st <= IDLE; bitn <= 3'd5; fvalid <= 1'b0; end
      else case (st)
        IDLE: if (start) begin
          keep <= '0; bitn <= 3'd4; s <= 1'b0; fvalid <= 1'b0; st <= SETTLE;
        end
        SETTLE: if (s) st <= COUNT;
                else s <= 1'b1;
        COUNT: if (fc_tmo) begin
          done <= 1'b1; fail <= 1'b1; bitn <= 3'd5; st <= IDLE;
        end else if (fc_done) begin
          s <= 1'b0;
          if (bitn == 3'd5) begin                 // band 0, counted last
            done <= 1'b1;
            fail <= off_target(fc_count, target);
            fcount <= fc_count; fvalid <= !off_target(fc_count, target);
            st   <= IDLE;
          end else begin
            keep <= keep_n;
            kcnt <= cnt_n;
            if (bitn == 3'd0 && keep_n != 5'd0) begin
              bitn <= 3'd5;                      // band keep_n was counted as a trial
              done <= 1'b1;
              fail <= off_target(cnt_n, target);
              fcount <= cnt_n; fvalid <= !off_target(cnt_n, target);
              st   <= IDLE;
            end else begin
              bitn <= (bitn == 3'd0) ? 3'd5 : bitn - 3'd1;
              st <= SETTLE;
            end
          end
        end
        default: st <= IDLE;
      endcase
    end

  assign fc_start = (st == SETTLE) && s;
  assign busy = (st != IDLE);
endmodule
