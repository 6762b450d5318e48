// renull: the pump's offset null kept while locked from the held error's sign (R4-4, R6-4).
// One reference cycle in 16 puts THR at the mid code (sel); lock_det masks SSERR for
// that cycle's sample and the next (mask, aligned with the two-flop synchronisers),
// and SGN of that sample is read. After 64 reads ONULL steps one LSB (2.5 mV, about
// 0.6 degree at A_d 0.25 V/rad) toward the majority's null: up on at least 32 + TIE + 1
// reads high (the held error above zero), down on at most 32 - TIE - 1; none between.
module renull #(
  parameter int TIE = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,     // locked, with a null from the trim
  input  logic sgn,    // synchronised
  output logic sel,    // THR at the mid code this cycle
  output logic mask,   // the synchronised comparators carry a mid-code sample
  output logic up,     // pulse: ONULL + 1
  output logic dn      // pulse: ONULL - 1
);
  logic [3:0] ph;
  logic       d1, d2, d3;
  logic [6:0] nrd, ones;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph <= '0; sel <= 1'b0; d1 <= 1'b0; d2 <= 1'b0; d3 <= 1'b0;
      nrd <= '0; ones <= '0; up <= 1'b0; dn <= 1'b0;
    end else begin
      up <= 1'b0; dn <= 1'b0;
      ph  <= en ? ph + 4'd1 : 4'd0;
      sel <= en && (ph == 4'd15);
      d1 <= sel; d2 <= d1; d3 <= d2;
      if (!en) begin
        nrd <= '0; ones <= '0;
      end else if (d2) begin
        if (nrd == 7'd63) begin
          up <= (ones + 7'(sgn)) >= 7'(32 + TIE + 1);
          dn <= (ones + 7'(sgn)) <= 7'(32 - TIE - 1);
          nrd <= '0; ones <= '0;
        end else begin
          nrd <= nrd + 7'd1; ones <= ones + 7'(sgn);
        end
      end
    end

  assign mask = d2 | d3;
endmodule
