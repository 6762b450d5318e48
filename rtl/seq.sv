// seq: start-up sequencer. PRE: PRE high, FRC forcing VMID, 25 cycles (bias settle,
// C1 precharge). BAND: band search (FRC VMID). TRIM: pump trim. RUN: helper
// acquisition, handover and lock in lock_det. While locked, VCLO steps the band down
// and VCHI up by exactly one and re-acquires. A write of NSEL aborts every engine in
// flight (abort, the cycle of the write) and restarts from BAND one cycle later (R5-9).
// FAIL holds cal_fail with SSEN low until a restart or reset.
module seq #(
  parameter int N_PRE = 25
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,     // NSEL written
  input  logic       band_ov,
  input  logic       pcode_ov,
  input  logic       bs_done, bs_fail,
  input  logic [4:0] bs_band,
  input  logic       tr_done, tr_fail,
  input  logic       lock,
  input  logic       vclo, vchi,
  output logic       abort,       // band search, trim and count back to idle
  output logic       bs_start, tr_start, ld_en, ld_restart,
  output logic [4:0] band,
  output logic       pre,
  output logic [1:0] frc,         // 00 free, 01 VLO, 10 VHI, 11 VMID (lpf)
  output logic       fllen,
  output logic       cal_fail,
  output logic       searching
);
  typedef enum logic [2:0] {PRE, BAND, TRIM, RUN, FAIL} st_t;
  st_t        st;
  logic [4:0] n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= PRE; n <= '0; band <= 5'd16; cal_fail <= 1'b0;
      bs_start <= 1'b0; tr_start <= 1'b0; ld_restart <= 1'b0;
    end else begin
      bs_start <= 1'b0; tr_start <= 1'b0; ld_restart <= 1'b0;
      if (restart && st != PRE) begin
        cal_fail <= 1'b0; st <= BAND; bs_start <= !band_ov;
        if (band_ov) begin st <= TRIM; tr_start <= !pcode_ov; end
      end else case (st)
        PRE: if (n == 5'(N_PRE - 1)) begin
          n <= '0;
          if (!band_ov) begin st <= BAND; bs_start <= 1'b1; end
          else if (!pcode_ov) begin st <= TRIM; tr_start <= 1'b1; end
          else st <= RUN;
        end else n <= n + 5'd1;
        BAND: if (bs_done) begin
          band <= bs_band;
          if (bs_fail) begin cal_fail <= 1'b1; st <= FAIL; end
          else if (!pcode_ov) begin st <= TRIM; tr_start <= 1'b1; end
          else st <= RUN;
        end
        TRIM: if (pcode_ov) st <= RUN;
              else if (tr_done) begin
                if (tr_fail) begin cal_fail <= 1'b1; st <= FAIL; end
                else st <= RUN;
              end
        RUN: if (tr_fail) begin cal_fail <= 1'b1; st <= FAIL; end   // the code, after release
             else if (lock && !ld_restart && vchi && !band_ov && band != 5'd31) begin
               band <= band + 5'd1; ld_restart <= 1'b1;   // lock falls an edge after ld_restart (R5-10)
             end else if (lock && !ld_restart && vclo && !band_ov && band != 5'd0) begin
               band <= band - 5'd1; ld_restart <= 1'b1;
             end
        FAIL: ;
        default: st <= FAIL;
      endcase
    end

  assign abort = restart && (st != PRE);
  assign searching = (st == BAND);
  assign pre   = (st == PRE);
  assign frc   = (st == PRE || st == BAND || st == FAIL) ? 2'b11 : 2'b00;
  assign fllen = (st == RUN);
  assign ld_en = (st == RUN);
endmodule
