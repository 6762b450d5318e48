// bw_trim: the pump's offset null, A_d, the pump code and sscmp's window (R4-1, R4-2, R4-4, R5-3, R6-2, R6-3).
// PCAL high: the pump's input is +-VDD/7 from a ladder (PSGN), its output drives Rcal to
// VMID, which tunes the ring. Counts are f/2 over a window (freq_count).
// Pick pair, PCODE 16, ONULL 128: settle 8 + count 48 at PSGN 1 (Cp) and 0 (Cm).
//   D = Cp - Cm; S = Cp + Cm - 12 C_mid (C_mid: the band search's 8-cycle count at VMID).
//   ONULL_null = 128 - round(40 S / D)          (VDD/7 is 40 null LSBs of 2.5 mV)
// A_d dwell, PSGN 1: ONULL moves the node to a beat of 12.5 MHz above N f_ref, in half
//   codes O (ONULL = O / 2, one more on every other cycle when O is odd: half a step on
//   the node's average, finer than the pass band below at every block's D):
//   O = 256 + round(2 (1920 N + 96 - 40 Kp) / D)   (a code moves Cp by D / 80;
//   12.5 MHz is 1.2 counts over 48 cycles; Kp = the ring cycles of Cp's window, the
//   count with its half bit), settle 8, then CMPA's period at THR 64
//   is checked (from its first edge to the next of the same sense): 17..24 cycles
//   (10.4-14.7 MHz, either sign) passes. A miss counts the node (48 cycles, Kq): its
//   sign is Kq against 48 N, which the period cannot tell. The beat left over, 40 dK:
//     far (P < 8 or |Kq - 48 N| >= 5):  E = 1920 N + 96 - 40 Kq
//     no period (under 5.2 MHz):        E = 96
//     else:                             E = 96 - sgn 1920 / P
//   and O aims round(E sO / (40 sK)) on, the slope sK / sO (ring cycles a half code)
//   measured: the last two counted points (from (256, Kp)) when 4 cycles or more apart
//   and rising, else the one before (first 80 half codes to D), doubled when a move too
//   close to measure fell short. Each miss is an end of a bracket (E >= 0 the lower end);
//   an aim outside the bracket takes its midpoint, so the search cannot cycle. A bracket
//   one half code wide has no code in the pass band: the search ends on its nearer end
//   (|E| / P), checked already. N_TRY checks at most.
// Peak search, 24 samples a step, the first 3 after a THR change dropped (DAC and
// synchroniser): P+ = largest THR at which CMPA fires at least once, P- = largest THR at
// which it fires in all 24 (a step ends at the sample that decides it). Each is a 4-step
// search over 16 codes seeded at 64 +- A_NOM, repeated 15 codes on when it ends at its
// range's edge (twice at most). A2 = P+ - P-
// (twice A in THR LSBs; both offsets cancel).
// Picked code P1 = round(16 KA_NOM / (A D 128/48)) = round(12 KA_NOM / (A2 D)), 1..31.
// Final pair at P1 and ONULL_null: settle 8 + count 128 each way, D1. PCAL falls and done
// rises as the last count ends (the helper starts); the code follows within 11 cycles,
// long before handover, PCODE reading P1 until then:
//   PCODE = round(P1 KA_NOM / (A D1)) = round(2 P1 KA_NOM / (A2 D1)); outside 1..31 a
//   fail pulse (cal_fail) after done.
// Window THR = 64 + round(0.7 A) = 64 + round(7 A2 / 20); mid code (P+ + P-) / 2 for the
// re-null while locked (renull), which steps ONULL by one (up, dn).
module bw_trim #(
  parameter int W      = 12,
  parameter int KA_NOM = 2943, // A D1 for K0, tt blocks (model.ka_nom): 47.75 x 80.71 x 6.7e3 / 8774 (3295 x peak 1.019 A_d x chord 0.876 K)
  parameter int A_NOM  = 48,   // the peak search's seed, THR LSBs: A_d 0.25-0.29 V over VDD / 128
  parameter int P_LO   = 17,   // CMPA period, REFCK cycles, at a beat of 14.7 MHz
  parameter int P_HI   = 24,   // ... and at 10.4 MHz
  parameter int P_TMO  = 48,   // no period within this: a beat under 5.2 MHz
  parameter int N_TRY  = 6     // beat checks before cal_fail
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         abort,    // back to idle (NSEL written): PCAL low, ONULL 128
  input  logic [2:0]   nsel,
  input  logic [W-1:0] cmid,     // C_mid
  input  logic         cmid_ok,  // C_mid is this start's (no band override): else no null
  input  logic         cmpa,     // synchronised
  input  logic         rn_sel,   // renull: THR at the mid code this cycle
  input  logic         rn_up,    // renull: ONULL one up
  input  logic         rn_dn,    // renull: ONULL one down
  output logic         pcal,
  output logic         psgn,
  output logic [4:0]   pcode,    // 16, then P1 while measuring, then the trimmed code
  output logic [7:0]   onull,    // offset binary, 128 = none, 2.5 mV a step
  output logic [6:0]   thr,      // offset binary, 64 = 0, VDD / 128 a step
  output logic         win_en,   // sscmp's window set: SSERR means a loss of lock
  output logic         busy,
  output logic         done,     // pulse: PCAL released
  output logic         fail,     // pulse: with done, or after it (the code out of range)
  output logic         fc_start,
  output logic [7:0]   fc_len,
  input  logic         fc_done,
  input  logic         fc_tmo,
  input  logic [W-1:0] fc_count,
  input  logic [W:0]   fc_cycles
);
  localparam int DW = 24;       // divider width
  localparam int QW = 9;
  typedef enum logic [3:0] {IDLE, SETTLE, COUNT, DIV, BEAT, PER, PEAK, SLOPE, FAIL} st_t;
  typedef enum logic [2:0] {D_BEAT, D_NULL, D_CORR, D_P1, D_CODE} dj_t;
  st_t   st;
  dj_t   dj;                    // the division under way
  logic  fin;                   // the final pair (else the pick pair)
  logic  nul_pend;              // the null's division still to run (beat settle)
  logic [3:0]   s;
  logic [W-1:0] cp;
  logic [W:0]   kp;             // Cp's ring cycles
  logic [W:0]   kq;             // the beat's check count's ring cycles (PSGN 1, 48 cycles)
  logic         bq;             // that count under way
  logic [8:0]   ob;             // the beat's ONULL, half codes
  logic         bt, dith;       // ONULL from ob; its half step's phase
  logic [8:0]   oa;             // the last counted point's half code ...
  logic [W:0]   ka;             // ... and ring cycles
  logic [7:0]   so;             // slope: half codes ...
  logic [9:0]   sk;             // ... over ring cycles
  logic         eneg;           // the last move was down
  logic signed [W+1:0]  dd;     // D of the pair just counted
  logic signed [W+1:0]  d48;    // the pick pair's D
  logic [W-1:0] d1;             // the final pair's D
  logic signed [W+5:0]  ss;     // the pick pair's S
  logic [7:0]   onn;            // ONULL_null
  logic [4:0]   p1, code;
  logic [6:0]   pp, pm;         // P+, P-
  // the beat's bracket: half code, |E| and its divisor (P or 1) at each end
  logic         lo_v, hi_v;
  logic [8:0]   lo_o, hi_o;
  logic [W+7:0] lo_e, hi_e;
  logic [6:0]   lo_d, hi_d;
  logic [7:0]   a2;
  logic [6:0]   win, mid;
  logic [6:0]   thr_t;          // THR while trimming
  logic [2:0]   tries;
  // CMPA's period
  logic         cmpa_d, per_on, pol;
  logic [5:0]   t;
  // peak search
  logic         sp;             // 0: P+, 1: P-
  logic [6:0]   lo, lo0;
  logic [1:0]   j;              // step 8, 4, 2, 1
  logic [1:0]   rep;
  logic [4:0]   c;
  logic         any_f, all_f, any_n, all_n, pred, decided;
  logic [6:0]   lo_n;
  // division
  logic          dv_start, dv_busy, dv_done;
  logic [DW-1:0] n_num, n_den;
  logic [QW-1:0] dv_q;
  logic          n_neg;


  // o -+ q held to 0..top (ONULL: top 255; half codes: 510)
  function automatic logic [8:0] sat_add(input logic [8:0] o, input logic neg,
                                         input logic [QW-1:0] q, input logic [8:0] top);
    logic signed [QW+2:0] v;
    v = $signed({3'b000, o}) + (neg ? -$signed({3'b000, q}) : $signed({3'b000, q}));
    return (v < 0) ? 9'd0 : (v > $signed({3'b000, top})) ? top : v[8:0];
  endfunction

  // the pair just counted
  assign dd = $signed({2'b00, cp}) - $signed({2'b00, fc_count});

  // the next division's operands (rounded: floor((2 num + den) / 2 den)) and sign
  logic signed [W+7:0] bnum;    // 1920 N + 96 - 40 Kp (or Kq)
  logic [W+7:0]        babs;
  logic [W+7:0]        nabs;    // 40 |S|
  logic [W+5:0]        sabs;
  logic [DW-1:0]       mul;     // A2 D (D48 or D1)
  logic signed [W+7:0] ks;      // 40 Kq - 1920 N
  logic                far, tmo_p;
  logic signed [W+7:0] enum_s;  // E (times P where the period gives it)
  logic [W+7:0]        eabs;
  logic [6:0]          eden;    // P or 1
  logic signed [9:0]   dob;     // ob - oa
  logic signed [W+1:0] dkb;     // Kq - ka
  logic [9:0]          dabs;
  logic [W+1:0]        kabs;
  logic [DW-1:0]       dv_num_n, dv_den_n;
  assign bnum = $signed((W+8)'(1920 * 12 + 96)) + $signed((W+8)'(1920) * (W+8)'(nsel))
              - $signed((W+8)'(40) * (W+8)'((dj == D_CORR) ? kq : kp));
  assign babs = bnum[W+7] ? (W+8)'(-bnum) : (W+8)'(bnum);
  assign sabs = ss[W+5] ? (W+6)'(-ss) : (W+6)'(ss);
  assign nabs = (W+8)'(40) * (W+8)'(sabs);
  assign mul  = DW'(a2) * DW'(fin ? d1 : d48[W-1:0]);
  // the beat left over after a check (D_CORR)
  assign ks    = (W+8)'(96) - bnum;
  assign tmo_p = (t == 6'(P_TMO));
  assign far   = (t < 6'd8) || (ks >= $signed((W+8)'(200))) || (ks <= -$signed((W+8)'(200)));
  assign enum_s = far   ? bnum
                : tmo_p ? $signed((W+8)'(96))
                : $signed((W+8)'(96) * (W+8)'(t)) - (ks < 0 ? -$signed((W+8)'(1920)) : $signed((W+8)'(1920)));
  assign eden  = (far || tmo_p) ? 7'd1 : 7'(t);
  assign eabs  = enum_s[W+7] ? (W+8)'(-enum_s) : (W+8)'(enum_s);
  // the slope from the last counted point
  assign dob   = $signed({1'b0, ob}) - $signed({1'b0, oa});
  assign dkb   = $signed({1'b0, kq}) - $signed({1'b0, ka});
  assign dabs  = dob[9] ? 10'(-dob) : 10'(dob);
  assign kabs  = dkb[W+1] ? (W+2)'(-dkb) : (W+2)'(dkb);
  assign dv_num_n = (n_num << 1) + n_den;
  assign dv_den_n = n_den << 1;

  // the next half code: the secant's aim inside the bracket, else its midpoint
  logic [8:0]  aim, nxt, near;
  logic        closed;
  logic [9:0]  mid2;
  assign aim    = sat_add(ob, n_neg, (dv_q == '0) ? QW'(1) : dv_q, 9'd510);
  assign closed = lo_v && hi_v && ($signed({1'b0, hi_o}) - $signed({1'b0, lo_o}) <= 10'sd1);
  assign near   = (27'(lo_e) * 27'(hi_d) <= 27'(hi_e) * 27'(lo_d)) ? lo_o : hi_o;
  assign mid2   = 10'(lo_o) + 10'(hi_o);
  assign nxt    = (!(lo_v && hi_v) || (aim > lo_o && aim < hi_o)) ? aim : mid2[9:1];

  udiv #(.NW(DW), .QW(QW)) u_div (.clk, .rst_n, .start(dv_start), .num(dv_num_n), .den(dv_den_n),
    .busy(dv_busy), .done(dv_done), .q(dv_q));

  always_comb begin
    n_num = '0; n_den = '0; n_neg = 1'b0;
    case (dj)
      D_BEAT: begin n_num = DW'(babs) << 1; n_den = DW'(d48); n_neg = bnum[W+7]; end
      D_NULL: begin n_num = DW'(nabs); n_den = DW'(d48); n_neg = !ss[W+5]; end
      D_CORR: begin n_num = DW'(eabs) * DW'(so); n_den = DW'(40) * DW'(sk) * DW'(eden);
                    n_neg = enum_s[W+7]; end
      D_P1:   begin n_num = DW'(12 * KA_NOM); n_den = DW'(mul); end
      D_CODE: begin n_num = DW'(20'(2 * KA_NOM) * 20'(p1)); n_den = DW'(mul); end
      default: ;
    endcase
  end

  // a peak-search step's samples, the first three after a THR change dropped
  assign any_n = any_f | (c >= 5'd3 && cmpa);
  assign all_n = all_f & (c < 5'd3 || cmpa);
  assign pred  = sp ? all_n : any_n;
  assign decided = (c == 5'd26) || (sp ? !all_n : any_n);
  assign lo_n  = pred ? thr_t : lo;
  // a search that ended at its range's edge goes on 15 codes further (THR 0..127)
  logic [6:0] up15, dn15;
  assign up15 = (lo0 > 7'd97) ? 7'd112 : lo0 + 7'd15;
  assign dn15 = (lo0 < 7'd15) ? 7'd0 : lo0 - 7'd15;

  // the peak search's start: P+ first, seeded at A_NOM
  task automatic peak_start();
    sp <= 1'b0; lo0 <= 7'(64 + A_NOM - 8); lo <= 7'(64 + A_NOM - 8);
    thr_t <= 7'(64 + A_NOM); j <= 2'd3; rep <= '0; c <= '0;
    any_f <= 1'b0; all_f <= 1'b1; st <= PEAK;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; dj <= D_BEAT; fin <= 1'b0; nul_pend <= 1'b0; s <= '0; cp <= '0;
      d48 <= '0; d1 <= '0; ss <= '0; kq <= '0; kp <= '0; bq <= 1'b0; onn <= 8'd128; p1 <= 5'd16; code <= 5'd16; pp <= 7'(64 + A_NOM);
      pm <= 7'(64 - A_NOM); a2 <= 8'(2 * A_NOM); win <= 7'(64 + (7 * A_NOM + 5) / 10);
      ob <= 9'd256; bt <= 1'b0; dith <= 1'b0; oa <= 9'd256; ka <= '0;
      lo_v <= 1'b0; hi_v <= 1'b0; lo_o <= '0; hi_o <= '0; lo_e <= '0; hi_e <= '0; lo_d <= '0; hi_d <= '0; eneg <= 1'b0; so <= 8'd40; sk <= '0; mid <= 7'd64; thr_t <= 7'd64; tries <= '0; cmpa_d <= 1'b0; per_on <= 1'b0; pol <= 1'b0; t <= '0;
      sp <= 1'b0; lo <= '0; lo0 <= '0; j <= '0; rep <= '0; c <= '0; any_f <= 1'b0;
      all_f <= 1'b1; dv_start <= 1'b0;
      pcal <= 1'b0; psgn <= 1'b0; onull <= 8'd128; win_en <= 1'b1; done <= 1'b0; fail <= 1'b0;
    end else begin
      done <= 1'b0; fail <= 1'b0; dv_start <= 1'b0;
      cmpa_d <= cmpa;
      dith <= !dith;
      if (bt) onull <= ob[8:1] + {7'd0, ob[0] & dith};   // overridden below where set
      if (st == IDLE && win_en) begin      // re-null while locked
        if (rn_up && onull != 8'd255) onull <= onull + 8'd1;
        if (rn_dn && onull != 8'd0)   onull <= onull - 8'd1;
      end
      if (abort) begin
        st <= IDLE; pcal <= 1'b0; psgn <= 1'b0; onull <= 8'd128; win_en <= 1'b1; bq <= 1'b0; bt <= 1'b0;
        nul_pend <= 1'b0; fin <= 1'b0;
      end else case (st)
        IDLE: if (start) begin
          pcal <= 1'b1; psgn <= 1'b1; fin <= 1'b0; s <= '0; onull <= 8'd128; thr_t <= 7'd64;
          win_en <= 1'b0; tries <= '0; bt <= 1'b0; st <= SETTLE;
        end
        SETTLE: if (s == 4'd7) st <= COUNT;
                else s <= s + 4'd1;
        COUNT: if (fc_tmo) st <= FAIL;
        else if (fc_done) begin
          s <= '0;
          if (bq) begin                      // the beat's check count; DIV starts next cycle
            kq <= fc_cycles; bq <= 1'b0; dj <= D_CORR; st <= SLOPE;
          end else if (psgn) begin
            cp <= fc_count; kp <= fc_cycles; psgn <= 1'b0; st <= SETTLE;
          end else if (dd <= 0) st <= FAIL;
          else if (!fin) begin               // pick pair: the beat's ONULL first
            d48 <= dd; oa <= 9'd256; ka <= kp; so <= 8'd80; lo_v <= 1'b0; hi_v <= 1'b0;
            sk <= (dd > 1023) ? 10'd1023 : 10'(dd);
            ss  <= cmid_ok ? $signed({6'b0, cp}) + $signed({6'b0, fc_count})
                           - $signed((W+6)'(12) * (W+6)'(cmid)) : '0;
            dj <= D_BEAT; st <= DIV; dv_start <= 1'b1;
          end else begin                     // final pair: release, then the code
            d1 <= dd[W-1:0]; dj <= D_CODE; st <= DIV; dv_start <= 1'b1;
            pcal <= 1'b0; onull <= onn; done <= 1'b1;
          end
        end
        DIV: if (!dv_busy && !dv_start && !dv_done) begin
          dv_start <= 1'b1;                  // the operands hold until done
        end else if (dv_done) begin
          case (dj)
            D_BEAT: begin
              ob <= sat_add(9'd256, n_neg, dv_q, 9'd510); bt <= 1'b1; psgn <= 1'b1; eneg <= n_neg;
              dj <= D_NULL; nul_pend <= 1'b1; s <= '0; st <= BEAT;
            end
            D_CORR: begin
              eneg <= n_neg; s <= '0;
              if (closed) begin              // no code between: the nearer end, checked
                ob <= near;
                peak_start();
              end else begin
                ob <= nxt; st <= BEAT;
              end
            end
            D_P1: begin
              p1 <= (dv_q == '0) ? 5'd1 : (dv_q > 9'd31) ? 5'd31 : dv_q[4:0];
              onull <= onn; bt <= 1'b0; psgn <= 1'b1; fin <= 1'b1; s <= '0; st <= SETTLE;
            end
            default: begin                   // D_CODE
              code <= (dv_q == '0) ? 5'd1 : (dv_q > 9'd31) ? 5'd31 : dv_q[4:0];
              win  <= 7'd64 + 7'((19'(a2) * 19'd717 + 19'd1024) >> 11);   // round(7 A2 / 20)
              mid  <= 7'((32'(pp) + 32'(pm) + 1) / 2);
              win_en <= 1'b1; fail <= (dv_q == '0) || (dv_q > 9'd31); st <= IDLE;
            end
          endcase
        end
        BEAT: begin                          // settle 8 with the null's division beside it
          if (s != 4'd8) s <= s + 4'd1;
          if (nul_pend && !dv_busy && !dv_start && !dv_done) begin
            dv_start <= 1'b1;
          end
          if (nul_pend && dv_done) begin
            onn <= 8'(sat_add(9'd128, n_neg, dv_q, 9'd255)); nul_pend <= 1'b0;
          end
          if (s == 4'd8 && !nul_pend) begin
            thr_t <= 7'd64; per_on <= 1'b0; t <= '0; st <= PER;
          end
        end
        PER: begin                           // CMPA's period at THR 64
          if (cmpa != cmpa_d && !per_on) begin per_on <= 1'b1; pol <= cmpa; t <= 6'd1; end
          else if (per_on && cmpa != cmpa_d && cmpa == pol || t == 6'(P_TMO)) begin
            if (t >= 6'(P_LO) && t <= 6'(P_HI)) begin
              peak_start();
            end else if (tries == 3'(N_TRY - 1)) st <= FAIL;
            else begin                       // count the node: the beat's sign
              tries <= tries + 3'd1; bq <= 1'b1; s <= 4'd7; st <= SETTLE;
            end
          end else t <= t + 6'd1;
        end
        PEAK: begin
          c <= c + 5'd1; any_f <= any_n; all_f <= all_n;
          if (decided) begin
            c <= '0; any_f <= 1'b0; all_f <= 1'b1;
            if (j != 2'd0) begin
              lo <= lo_n; j <= j - 2'd1; thr_t <= lo_n + (7'd4 >> (2'd3 - j));
            end else if (lo_n == lo0 + 7'd15 && lo0 < 7'd112 && rep != 2'd2) begin
              rep <= rep + 2'd1; lo0 <= up15; lo <= up15; thr_t <= up15 + 7'd8; j <= 2'd3;
            end else if (lo_n == lo0 && lo0 != 7'd0 && rep != 2'd2) begin
              rep <= rep + 2'd1; lo0 <= dn15; lo <= dn15; thr_t <= dn15 + 7'd8; j <= 2'd3;
            end else if (!sp) begin
              pp <= lo_n; sp <= 1'b1; rep <= '0; j <= 2'd3;
              lo0 <= 7'(64 - A_NOM - 8); lo <= 7'(64 - A_NOM - 8); thr_t <= 7'(64 - A_NOM);
            end else begin
              pm <= lo_n; a2 <= 8'(pp) - 8'(lo_n);
              if (pp <= lo_n) st <= FAIL;
              else begin dj <= D_P1; st <= DIV; dv_start <= 1'b1; end
            end
          end
        end
        SLOPE: begin                         // the last two points, 4 cycles apart and rising
          if (dabs != '0 && kabs >= (W+2)'(4) && (dob[8] == dkb[W+1])) begin
            so <= (dabs > 10'd255) ? 8'd255 : dabs[7:0];
            sk <= (kabs > (W+2)'(1023)) ? 10'd1023 : kabs[9:0];
          end else if (dabs != '0 && enum_s[W+7] == eneg && !so[7]) begin
            so <= so << 1;                   // short of it, same side: twice the step
          end
          if (!enum_s[W+7]) begin lo_v <= 1'b1; lo_o <= ob; lo_e <= eabs; lo_d <= eden; end
          else              begin hi_v <= 1'b1; hi_o <= ob; hi_e <= eabs; hi_d <= eden; end
          oa <= ob; ka <= kq; st <= DIV;
        end
        FAIL: begin
          pcal <= 1'b0; psgn <= 1'b0; onull <= 8'd128; win_en <= 1'b1; code <= 5'd16; bt <= 1'b0;
          done <= 1'b1; fail <= 1'b1; st <= IDLE;
        end
        default: st <= IDLE;
      endcase
    end

  assign fc_start = (st == SETTLE) && (s == 4'd7);
  assign fc_len   = fin ? 8'd128 : 8'd48;
  assign pcode    = (st == IDLE) ? code : (fin ? p1 : 5'd16);
  assign thr      = (st != IDLE) ? thr_t : (rn_sel ? mid : win);
  assign busy     = (st != IDLE);
endmodule
