// lock_det: handover from the helper to the sub-sampling loop, lock and loss of lock.
// ACQ: DZW narrow, SSEN low. Handover (DR-4) when either
//  - FLAG stays low N_QUIET cycles: the divided edge stayed inside the narrow zone, so
//    the frequency error is under 2 x 60 ps / (32 T_ref); or
//  - no two FLAG cycles in a row over N_ISO cycles: each pulse past the zone then ends
//    the edge's excursion within one cycle, so the edge drifts outward by less than a
//    pulse's own correction (about 0.06 of its width past the zone, under 1 ps a cycle
//    at the plan's Icp, R and Kvco), and any drift inward fast enough to cross the zone
//    (2 x 60 ps) within N_ISO cycles would leave continuous FLAG on the far side: the
//    error is under 2 x 60 ps / (64 T_ref). This ends the helper's tail, where the edge
//    sits on the zone's edge with sparse short pulses long after the frequency is right.
// SETTLE: DZW wide, SSEN high, SSERR ignored for N_SETTLE cycles; FLAG ignored for its
// first N_BLANK cycles, which still bring the narrow zone's FLAG through the pfd's latch
// and the two-flop synchroniser. TRACK: lock after SSERR stays low N_LOCK cycles. Loss
// (in SETTLE, TRACK or LOCKED): FLAG, or SSERR in 2 of the last 8 cycles after SETTLE;
// it drops SSEN and lock and re-acquires through the helper. SSERR counts only once
// sscmp's window is set after the trim's null (win_en), and not in the cycles renull
// masks (THR at the mid code).
module lock_det #(
  parameter int N_QUIET  = 32,
  parameter int N_ISO    = 64,
  parameter int N_SETTLE = 64,
  parameter int N_LOCK   = 32,
  parameter int N_BLANK  = 4    // FLAG latency: pfd latch 1 + synchroniser 2, and 1 spare
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,      // acquisition allowed; low holds ACQ's state cleared
  input  logic restart, // pulse: back to ACQ (band step)
  input  logic flag,
  input  logic sserr,
  input  logic win_en,  // sscmp's window set (after the null)
  input  logic mask,    // renull: this SSERR sample was taken at the mid code
  output logic dzw,
  output logic ssen,
  output logic lock,
  output logic lost     // pulse
);
  typedef enum logic [1:0] {ACQ, SETTLE, TRACK, LOCKED} st_t;
  st_t        st;
  logic [6:0] n;
  logic [6:0] m;      // ACQ: cycles since two FLAG cycles in a row
  logic       fprev;  // FLAG in the cycle before
  logic [7:0] hist;
  logic [3:0] nerr;   // SSERR among the 7 cycles before this one
  logic       err;    // SSERR as counted

  assign err = sserr && win_en && !mask;

  always_comb begin
    nerr = '0;
    for (int i = 0; i < 7; i++) nerr = nerr + {3'b000, hist[i]};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= ACQ; n <= '0; m <= '0; fprev <= 1'b0; hist <= '0; lost <= 1'b0;
    end else begin
      lost <= 1'b0;
      fprev <= flag;
      if (!en || restart) begin
        st <= ACQ; n <= '0; m <= '0; hist <= '0;
      end else case (st)
        ACQ: begin
          m <= (flag && fprev) ? '0 : m + 7'd1;
          if (!flag && n == 7'(N_QUIET - 1) ||
              !(flag && fprev) && m == 7'(N_ISO - 1)) begin
            n <= '0; m <= '0; st <= SETTLE;
          end else n <= flag ? '0 : n + 7'd1;
        end
        SETTLE: if (flag && n >= 7'(N_BLANK)) begin lost <= 1'b1; st <= ACQ; n <= '0; m <= '0; end
                else if (n == 7'(N_SETTLE - 1)) begin n <= '0; hist <= '0; st <= TRACK; end
                else n <= n + 7'd1;
        TRACK, LOCKED: begin
          hist <= {hist[6:0], err};
          if (flag || (nerr + {3'b000, err}) >= 4'd2) begin     // 2 of the last 8
            lost <= 1'b1; st <= ACQ; n <= '0; m <= '0; hist <= '0;
          end else if (st == TRACK) begin
            if (err) n <= '0;
            else if (n == 7'(N_LOCK - 1)) begin n <= '0; st <= LOCKED; end
            else n <= n + 7'd1;
          end
        end
        default: st <= ACQ;
      endcase
    end

  assign dzw  = (st != ACQ);
  assign ssen = (st != ACQ);
  assign lock = (st == LOCKED);
endmodule
