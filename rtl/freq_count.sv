// freq_count: counts CNTCK (f_out/8) over a window of REFCK cycles.
// REFCK side raises req for len cycles (start toggle, stop toggle); the CNTCK side
// syncs req with two flops, clears on its rising edge, counts while it is high and
// echoes it back as ack, which REFCK syncs with two flops. The count is read once the
// echo has fallen, when the CNTCK side has stopped and the count is static.
// A ring that never starts gives no echo: a REFCK-domain time-out (DR-10).
module freq_count #(
  parameter int W   = 10,  // 6 GHz / 8 over 128 REFCK cycles is 384 counts
  parameter int TMO = 16   // REFCK cycles allowed for the stop echo
) (
  input  logic         clk,      // REFCK
  input  logic         rst_n,
  input  logic         cntck,
  input  logic         start,    // one-cycle pulse
  input  logic [7:0]   len,      // window in REFCK cycles
  output logic         busy,     // also the CNTCK divider's enable
  output logic         done,     // one-cycle pulse, count valid
  output logic         tmo,      // one-cycle pulse: a count that never ended
  output logic [W-1:0] count
);
  typedef enum logic [1:0] {IDLE, RUN, WAIT} st_t;
  st_t        st;
  logic       req, a1, a2, seen;
  logic [7:0] n;

  // CNTCK side: all flops reset asynchronously, so a dead clock leaves them cleared
  logic       r1, r2, r3;
  logic [W-1:0] cnt;
  always_ff @(posedge cntck or negedge rst_n)
    if (!rst_n) begin
      r1 <= 1'b0; r2 <= 1'b0; r3 <= 1'b0; cnt <= '0;
    end else begin
      r1 <= req; r2 <= r1; r3 <= r2;
      if (r2 && !r3)                 cnt <= {{(W-1){1'b0}}, 1'b1};
      else if (r2 && r3 && ~&cnt)    cnt <= cnt + 1'b1;
    end

  // REFCK side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; req <= 1'b0; a1 <= 1'b0; a2 <= 1'b0; seen <= 1'b0;
      n <= '0; done <= 1'b0; tmo <= 1'b0; count <= '0;
    end else begin
      a1 <= r3; a2 <= a1;
      done <= 1'b0; tmo <= 1'b0;
      case (st)
        IDLE: if (start) begin
          req <= 1'b1; n <= len; seen <= 1'b0; st <= RUN;
        end
        RUN: begin
          if (a2) seen <= 1'b1;
          if (n == 8'd1) begin
            req <= 1'b0; n <= '0;
            if (!seen && !a2) begin tmo <= 1'b1; st <= IDLE; end
            else st <= WAIT;
          end else n <= n - 8'd1;
        end
        WAIT: begin
          if (!a2) begin count <= cnt; done <= 1'b1; st <= IDLE; end
          else if (n == 8'(TMO)) begin tmo <= 1'b1; st <= IDLE; end
          else n <= n + 8'd1;
        end
        default: st <= IDLE;
      endcase
    end

  assign busy = (st != IDLE);
endmodule
