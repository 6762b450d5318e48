// bw_trim: sets the sub-sampling pump's code PCODE from its measured gain, and its
// offset null ONULL from its measured offset (second review R4-1, R4-4).
// PCAL high: the pump's input steps +-0.1 V on a ladder, its output drives a
// calibration resistor to VMID, which tunes the ring. At PCODE 16, count CNTCK over
// 128 REFCK cycles with PSGN = 1 (Cp) and PSGN = 0 (Cm), each after 8 settling cycles.
// Gain: D = Cp - Cm; PCODE = round(16 * D_NOM / D) = floor((32 D_NOM + D) / 2D).
// Offset: with the pump at zero input the node sits at VMID, whose count is C0 = 4 C32
// (C32: the band search's final count at VMID over 32 cycles), so S = Cp + Cm - 2 C0
// is the offset's count and the pump's input offset is v0 = -0.1 V S / D. ONULL steps
// of 5 mV null it: E = round(20 |S| / D') = floor((40 |S| + D') / 2D'), D' = max(D,
// D_NOM / 2) (a node clipped at the pump's compliance shrinks D). C0's quantisation
// (+-4 counts) leaves +-32 mV at D = 31, so the null is applied only when E >= E_MIN
// (50 mV), where the offset would hold the locked held error near sscmp's threshold.
// Only when that D is also below (D_NOM + 1) / 2 (a code past 31: the offset clipped the
// trim's node at the pump's compliance) are Cp and Cm counted again with the null in,
// PCODE then coming from the second D (1.1 us more); otherwise PCODE is the first D's.
// Each quotient by restoring division, one bit a cycle (6 cycles). PCODE clipped to
// 4..31, cal_fail outside, or when D <= 0 after the null's round, or when a count never
// ends.
module bw_trim #(
  parameter int W     = 10,
  parameter int D_NOM = 31,  // D at the plan's gain: 16 Kvco gm 0.2 V Rcal / f_ref, 2.3 GHz/V,
                             // 1.75 uA/V at code 16, Rcal 60 R = 600 kohm (R4-1): 30.9 counts
  parameter int E_MIN = 10   // null steps (5 mV) below which the estimate is C0's quantisation
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic [W-1:0] c32,     // the band search's final count (VMID, 32 cycles)
  input  logic         c32_ok,  // c32 is this start's (no band override): else no null
  output logic         pcal,
  output logic         psgn,
  output logic [4:0]   pcode,   // 16 while measuring, then the trimmed code
  output logic signed [5:0] onull, // pump input offset null, 5 mV a step, two's complement
  output logic         busy,
  output logic         done,    // pulse
  output logic         fail,    // pulse, with done
  output logic         fc_start,
  input  logic         fc_done,
  input  logic         fc_tmo,
  input  logic [W-1:0] fc_count
);
  localparam int NW = W + 12;   // 40 |S| + D' < 40 (2^(W+1) + 2^(W+3)) < 2^(W+12)
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DIV, NULL, CLIP} st_t;
  st_t           st;
  logic [3:0]    s;
  logic [W-1:0]  cp;
  logic [NW-1:0] num, den;
  logic [5:0]    q;
  logic [2:0]    qb;      // quotient bit being decided, 5..0
  logic [4:0]    code;
  logic          rnd2;    // the second round, with the null in
  logic          qnull;   // the division under way is the offset's
  logic          sneg;    // S < 0
  logic [NW-1:0] den_sh;
  logic [NW+5:0] den_wide;
  logic signed [NW-1:0] dd, ss, sabs, dden;
  logic signed [6:0] onext;
  logic          dlow;    // D < (D_NOM + 1) / 2: a code past 31 (a node clipped by the offset)

  assign dlow = cp[W-1] || (cp < W'((D_NOM + 1) / 2));

  assign den_wide = {6'b0, den} << qb;
  assign den_sh   = den_wide[NW-1:0];

  // this round's D and S, as the last count (Cm) ends
  assign dd   = $signed(NW'(cp)) - $signed(NW'(fc_count));
  assign ss   = $signed(NW'(cp)) + $signed(NW'(fc_count)) - $signed(NW'(c32) << 3);
  assign sabs = ss[NW-1] ? -ss : ss;
  assign dden = (dd < $signed(NW'(D_NOM / 2))) ? $signed(NW'(D_NOM / 2)) : dd;
  // the null after this estimate, held to its range
  assign onext = sneg ? 7'(onull) + 7'(q) : 7'(onull) - 7'(q);

  assign pcode = busy ? 5'd16 : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; s <= '0; cp <= '0; num <= '0; den <= '0; q <= '0; qb <= '0; code <= 5'd16;
      onull <= '0; rnd2 <= 1'b0; qnull <= 1'b0; sneg <= 1'b0;
      pcal <= 1'b0; psgn <= 1'b0; done <= 1'b0; fail <= 1'b0; fc_start <= 1'b0;
    end else begin
      done <= 1'b0; fail <= 1'b0; fc_start <= 1'b0;
      case (st)
        IDLE: if (start) begin
          pcal <= 1'b1; psgn <= 1'b1; s <= '0; onull <= '0; rnd2 <= 1'b0; st <= SETTLE;
        end
        SETTLE: if (s == 4'd7) begin fc_start <= 1'b1; st <= COUNT; end
                else s <= s + 4'd1;
        COUNT: if (fc_tmo) begin
          pcal <= 1'b0; psgn <= 1'b0; done <= 1'b1; fail <= 1'b1; st <= IDLE;
        end else if (fc_done) begin
          if (psgn) begin
            cp <= fc_count; psgn <= 1'b0; s <= '0; st <= SETTLE;
          end else begin
            // the offset's estimate first: E = round(20 |S| / D')
            den   <= NW'(dden) << 1;
            num   <= (NW'(sabs) * NW'(40)) + NW'(dden);
            sneg  <= ss[NW-1];
            cp    <= cp - fc_count;            // D, kept for the gain's division
            q     <= '0;
            qb    <= 3'd5;
            qnull <= 1'b1;
            st    <= DIV;
          end
        end
        DIV: begin
          // bit qb of the quotient; den << qb never overflows a wider vector
          if (den_wide[NW+5:NW] == 6'd0 && num >= den_sh) begin
            num <= num - den_sh; q <= q | (6'd1 << qb);
          end
          if (qb != 3'd0) qb <= qb - 3'd1;
          else if (qnull) st <= NULL;
          else st <= CLIP;
        end
        NULL: begin
          qnull <= 1'b0;
          if (!rnd2 && c32_ok && q >= 6'(E_MIN))
            onull <= (onext > 7'sd31) ? 6'sd31 : (onext < -7'sd32) ? -6'sd32 : onext[5:0];
          if (!rnd2 && c32_ok && q >= 6'(E_MIN) && dlow) begin  // clipped: count again
            rnd2 <= 1'b1; psgn <= 1'b1; s <= '0; st <= SETTLE;
          end else if (cp[W-1] || cp == '0) begin   // D <= 0 (|D| < 2^(W-1): counts under 384)
            pcal <= 1'b0; done <= 1'b1; fail <= 1'b1; st <= IDLE;
          end else begin
            pcal <= 1'b0;
            den  <= NW'(cp) << 1;
            num  <= NW'(32 * D_NOM) + NW'(cp);
            q    <= '0;
            qb   <= 3'd5;
            st   <= DIV;
          end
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
