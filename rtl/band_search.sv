// band_search: binary search over BAND[4:0], MSB first, with VCTRL forced to VMID.
// Each trial settles 2 REFCK cycles, then counts CNTCK over 32 REFCK cycles; the
// target is 4*N counts (f = N * f_ref gives f/8 * 32 T_ref = 4 N). A bit is kept when
// the count is at or below target. The final band is counted once more; more than
// TOL_PCT off target, or a count that never ends, is cal_fail.
module band_search #(
  parameter int W       = 10,
  parameter int TOL_PCT = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic [2:0]   nsel,
  output logic [4:0]   band,
  output logic         busy,
  output logic         done,     // pulse
  output logic         fail,     // pulse, with done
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
  logic [1:0] s;
  logic [W-1:0] target;
  logic [W-1:0] err;

  assign target = (W'(nsel) + W'(12)) << 2;
  assign err    = (fc_count > target) ? fc_count - target : target - fc_count;

  always_comb begin
    band = keep;
    if (bitn <= 3'd4) band = keep | (5'd1 << bitn);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; keep <= '0; bitn <= 3'd5; s <= '0;
      done <= 1'b0; fail <= 1'b0; fc_start <= 1'b0;
    end else begin
      done <= 1'b0; fail <= 1'b0; fc_start <= 1'b0;
      case (st)
        IDLE: if (start) begin
          keep <= '0; bitn <= 3'd4; s <= '0; st <= SETTLE;
        end
        SETTLE: if (s == 2'd1) begin fc_start <= 1'b1; st <= COUNT; end
                else s <= s + 2'd1;
        COUNT: if (fc_tmo) begin
          done <= 1'b1; fail <= 1'b1; bitn <= 3'd5; st <= IDLE;
        end else if (fc_done) begin
          if (bitn == 3'd5) begin
            done <= 1'b1;
            fail <= (32'(err) * 100) > (32'(target) * TOL_PCT);
            st   <= IDLE;
          end else begin
            if (fc_count <= target) keep <= keep | (5'd1 << bitn);
            bitn <= (bitn == 3'd0) ? 3'd5 : bitn - 3'd1;
            s <= '0; st <= SETTLE;
          end
        end
        default: st <= IDLE;
      endcase
    end

  assign busy = (st != IDLE);
endmodule
