// freq_count: counts the ring over a window of REFCK cycles at f/2 resolution.
// CNTEN gates div's counting chain, an up-counter of ring cycles, CK/2 (CNTQ0), CK/4
// (CNTQ1), CK/8 (CNTCK); with CNTEN low all three hold statically (R6-3). The CNTCK
// side counts CNTCK's rising edges and is never cleared, so the REFCK side reads it
// and the chain's state only while they stand still: at the window's start (CNTEN
// rising) and one cycle after its end. Ring cycles in the window:
//   K = 8 (E1 - E0) + u1 - u0,   u = {~CNTCK, CNTQ1, CNTQ0} (cycles since CNTCK rose)
// and the count is K / 2 (f/2 units: 4N at N f_ref over 8 cycles). No CNTCK edge in
// the window is a ring that never started: a time-out in the REFCK domain (DR-10).
module freq_count #(
  parameter int W  = 12,  // 6.5 GHz / 2 over 128 REFCK cycles is 1664 counts
  parameter int EW = 10   // CNTCK edges: 6.5 GHz / 8 over 128 cycles is 416
) (
  input  logic         clk,      // REFCK
  input  logic         rst_n,
  input  logic         cntck,
  input  logic         cntq1,
  input  logic         cntq0,
  input  logic         start,    // one-cycle pulse
  input  logic         abort,    // back to idle, the chain stopped
  input  logic [7:0]   len,      // window in REFCK cycles
  output logic         cnten,
  output logic         busy,
  output logic         done,     // one cycle, count valid (combinational: the chain stands still)
  output logic         tmo,      // with done: no CNTCK edge in the window
  output logic [W-1:0] count,
  output logic [W:0]   cycles    // K, the ring cycles (the count with its half bit)
);
  // CNTCK side
  logic [EW-1:0] e;
  always_ff @(posedge cntck or negedge rst_n)
    if (!rst_n) e <= '0;
    else        e <= e + 1'b1;

  // REFCK side
  typedef enum logic [1:0] {IDLE, RUN, STOP} st_t;
  st_t           st;
  logic [7:0]    n;
  logic [EW-1:0] e0;
  logic [2:0]    u0;
  logic [2:0]    u;
  logic [EW-1:0] de;
  logic [W:0]    k;

  assign u  = {~cntck, cntq1, cntq0};
  assign de = e - e0;
  assign k  = ((W+1)'(de) << 3) + (W+1)'(u) - (W+1)'(u0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; n <= '0; e0 <= '0; u0 <= '0; cnten <= 1'b0;
    end else if (abort) begin
      st <= IDLE; cnten <= 1'b0;
    end else begin
      case (st)
        IDLE: if (start) begin
          e0 <= e; u0 <= u; n <= len - 8'd1; cnten <= 1'b1; st <= RUN;
        end
        RUN: if (n == 8'd0) begin cnten <= 1'b0; st <= STOP; end
             else n <= n - 8'd1;
        STOP: st <= IDLE;                // the chain stopped within the cycle before
        default: st <= IDLE;
      endcase
    end

  assign busy  = (st != IDLE);
  assign done  = (st == STOP);
  assign tmo   = done && (de == '0);
  assign count  = k[W:1];
  assign cycles = k;
endmodule
