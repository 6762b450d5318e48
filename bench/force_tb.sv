// force_tb: ringclock_ctrl from reset through PRE, band search and FAIL, printing its force code each cycle.
`timescale 1ps / 1ps
module force_tb;
  localparam int T_REF  = 4000;  // 250 MHz
  localparam int T_RING = 250;   // live ring at 16 x 250 MHz (NSEL strap 4)
  localparam int CAP    = 400;   // cycles a wait at most
  localparam int HOLD   = 8;     // cycles kept in a path's last state
  localparam int RESET  = 3;     // cycles in reset

  logic       refck = 1'b0, rst_n = 1'b1, we = 1'b0, live = 1'b0;  // rst_n falls in reset_run: the async reset's edge
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [2:0] chain = '0;        // div's counting chain: CNTCK, CNTQ1, CNTQ0
  logic [7:0] rdata, onull;
  logic [4:0] band, pcode;
  logic [6:0] thr;
  logic [2:0] nsel;
  logic [1:0] frc;
  logic       ssen, fllen, dzw, pre, cnten, pcal, psgn, lock, cal_fail;
  string      path = "none", state;
  int         cycle = 0;

  ringclock_ctrl dut (.refck, .rst_n, .cntck(chain[2]), .cntq1(chain[1]), .cntq0(chain[0]),
    .flag(1'b0), .sserr(1'b0), .cmpa(1'b0), .sgn(1'b0), .vclo(1'b0), .vchi(1'b0),
    .nsel_strap(3'd4), .addr, .wdata, .we, .rdata, .band, .pcode, .onull, .thr, .nsel,
    .ssen, .fllen, .dzw, .frc, .pre, .cnten, .pcal, .psgn, .lock, .cal_fail);

  always #(T_REF / 2) refck = ~refck;
  always #(T_RING) if (live && cnten) chain <= chain + 3'd1;

  // one line a cycle, read mid-cycle: path, cycle, seq's state (RESET while rst_n is low),
  // frc[1:0], pre, pcal
  task automatic step();
    @(negedge refck);
    cycle++;
    state = dut.u_seq.st.name();
    if (!rst_n) state = "RESET";
    $display("force %s %0d %s %b %b %b", path, cycle, state, frc, pre, pcal);
  endtask

  task automatic wait_state(input string want, input bit leave);
    int k = 0;
    while ((dut.u_seq.st.name() == want) == leave) begin
      if (k == CAP) $fatal(1, "force_tb: path %s: state %s %s within %0d cycles", path, want,
                           leave ? "not left" : "not reached", CAP);
      step();
      k++;
    end
  endtask

  task automatic reset_run(input string name, input logic ring_live);
    path = name;
    live = ring_live;
    rst_n = 1'b0;
    repeat (RESET) step();
    rst_n = 1'b1;
  endtask

  initial begin
    @(negedge refck);            // the flops wait on their edges before rst_n falls
    // dead ring: no CNTCK edge in band search's first count, cal_fail
    reset_run("dead", 1'b0);
    wait_state("PRE", 1'b1);
    wait_state("BAND", 1'b1);
    wait_state("FAIL", 1'b0);
    repeat (HOLD) step();
    // NSEL written in FAIL: band search again, FAIL again
    path = "restart";
    addr = 3'd3; wdata = 8'd4; we = 1'b1;
    step();
    we = 1'b0;
    wait_state("BAND", 1'b0);
    wait_state("FAIL", 1'b0);
    repeat (HOLD) step();
    // live ring at N f_ref: band search runs its five trials and leaves
    reset_run("live", 1'b1);
    wait_state("PRE", 1'b1);
    wait_state("BAND", 1'b1);
    repeat (HOLD) step();
    $display("force end");
    $finish(0);
  end
endmodule
