// udiv: unsigned restoring division, one quotient bit a cycle, saturating.
module udiv #(
  parameter int NW = 24,   // dividend and divisor width
  parameter int QW = 9     // quotient width; a quotient past 2^QW - 1 reads as that
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,   // one-cycle pulse: num and den taken
  input  logic [NW-1:0] num,
  input  logic [NW-1:0] den,     // 0 gives the saturated quotient
  output logic          busy,
  output logic          done,    // one-cycle pulse, q valid
  output logic [QW-1:0] q
);
  localparam int BW = $clog2(QW + 1);
  logic [NW-1:0] r, d;           // partial remainder, r < d once started unsaturated
  logic [QW-1:0] nl;             // the dividend's low bits still to come
  logic [NW:0]   rs;
  logic [BW-1:0] b;              // quotient bits left
  logic          sat;

  assign rs = {r, nl[QW-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      r <= '0; d <= '0; nl <= '0; b <= '0; q <= '0; done <= 1'b0; sat <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        r   <= NW'(num >> QW);
        nl  <= num[QW-1:0];
        d   <= den;
        q   <= '0;
        b   <= BW'(QW);
        sat <= (den == '0) || (NW'(num >> QW) >= den);
      end else if (b != '0) begin
        if (rs >= {1'b0, d}) begin r <= NW'(rs - {1'b0, d}); q <= {q[QW-2:0], 1'b1}; end
        else begin                 r <= rs[NW-1:0];          q <= {q[QW-2:0], 1'b0}; end
        nl <= nl << 1;
        b  <= b - 1'b1;
        if (b == BW'(1)) begin
          done <= 1'b1;
          if (sat) q <= '1;
        end
      end
    end

  assign busy = (b != '0);
endmodule
