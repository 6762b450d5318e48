// bw_trim: sets the sub-sampling pump's code PCODE from its measured gain.
// PCAL high: the pump's input steps +-0.1 V on a ladder, its output drives a
// calibration resistor to VMID, which tunes the ring. At PCODE 16, count CNTCK over
// 128 REFCK cycles with PSGN = 1 (Cp) and PSGN = 0 (Cm), each after 8 settling cycles.
// D = Cp - Cm; PCODE = round(16 * D_NOM / D) = floor((32 D_NOM + D) / 2D), found by
// restoring division, one quotient bit a cycle (6 cycles); clipped to 4..31 and
// cal_fail outside, or when D <= 0, or when a count never ends.
module bw_trim #(
  parameter int W     = 10,
  parameter int D_NOM = 31   // D at the plan's gain: 16 Kvco gm 0.2 V Rcal / f_ref, 2.3 GHz/V,
                             // 1.75 uA/V at code 16, Rcal 60 R = 600 kohm (R4-1): 30.9 counts
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  output logic         pcal,
  output logic         psgn,
  output logic [4:0]   pcode,   // 16 while measuring, then the trimmed code
  output logic         busy,
  output logic         done,    // pulse
  output logic         fail,    // pulse, with done
  output logic         fc_start,
  input  logic         fc_done,
  input  logic         fc_tmo,
  input  logic [W-1:0] fc_count
);
  localparam int NW = W + 8;
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DIV, CLIP} st_t;
  st_t          st;
  logic [3:0]   s;
  logic [W-1:0] cp;
  logic [NW-1:0] num, den;
  logic [5:0]   q;
  logic [2:0]   qb;      // quotient bit being decided, 5..0
  logic [4:0]   code;
  logic [NW-1:0] den_sh;
  logic [NW+5:0] den_wide;

  assign den_wide = {6'b0, den} << qb;
  assign den_sh   = den_wide[NW-1:0];

  assign pcode = busy ? 5'd16 : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; s <= '0; cp <= '0; num <= '0; den <= '0; q <= '0; qb <= '0; code <= 5'd16;
      pcal <= 1'b0; psgn <= 1'b0; done <= 1'b0; fail <= 1'b0; fc_start <= 1'b0;
    end else begin
      done <= 1'b0; fail <= 1'b0; fc_start <= 1'b0;
      case (st)
        IDLE: if (start) begin
          pcal <= 1'b1; psgn <= 1'b1; s <= '0; st <= SETTLE;
        end
        SETTLE: if (s == 4'd7) begin fc_start <= 1'b1; st <= COUNT; end
                else s <= s + 4'd1;
        COUNT: if (fc_tmo) begin
          pcal <= 1'b0; psgn <= 1'b0; done <= 1'b1; fail <= 1'b1; st <= IDLE;
        end else if (fc_done) begin
          if (psgn) begin
            cp <= fc_count; psgn <= 1'b0; s <= '0; st <= SETTLE;
          end else begin
            pcal <= 1'b0;
            if (fc_count >= cp) begin           // D <= 0
              done <= 1'b1; fail <= 1'b1; st <= IDLE;
            end else begin
              den <= NW'(cp - fc_count) << 1;
              num <= NW'(32 * D_NOM) + NW'(cp - fc_count);
              q   <= '0;
              qb  <= 3'd5;
              st  <= DIV;
            end
          end
        end
        DIV: begin
          // bit qb of the quotient; den << qb never overflows a wider vector
          if (den_wide[NW+5:NW] == 6'd0 && num >= den_sh) begin
            num <= num - den_sh; q <= q | (6'd1 << qb);
          end
          if (qb != 3'd0) qb <= qb - 3'd1;
          else st <= CLIP;
        end
        CLIP: begin
          done <= 1'b1;
          if (q > 6'd31)     begin code <= 5'd31; fail <= 1'b1; end
          else if (q < 6'd4) begin code <= 5'd4;  fail <= 1'b1; end
          else                     code <= q[4:0];
          st <= IDLE;
        end
        default: st <= IDLE;
      endcase
    end

  assign busy = (st != IDLE);
endmodule
