// regs: 8-bit register bus, REFCK domain. See rtl/README.md for the table.
module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic [2:0] nsel_strap,
  input  logic       lock, cal_fail, ssen,
  input  logic [4:0] band, pcode,
  output logic       band_ov, pcode_ov,
  output logic [4:0] band_val, pcode_val,
  output logic [2:0] nsel,
  output logic       nsel_wr     // pulse: NSEL written, restart from band search
);
  logic       nsel_ov;
  logic [2:0] nsel_val;
  logic       unused;
  assign unused = &{1'b0, wdata[7:5]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_ov <= 1'b0; pcode_ov <= 1'b0; nsel_ov <= 1'b0;
      band_val <= '0; pcode_val <= 5'd16; nsel_val <= '0; nsel_wr <= 1'b0;
    end else begin
      nsel_wr <= 1'b0;
      if (we) case (addr)
        3'd0: begin
          band_ov <= wdata[0]; pcode_ov <= wdata[1]; nsel_ov <= wdata[2];
          if (wdata[2] != nsel_ov) nsel_wr <= 1'b1;
        end
        3'd1: band_val  <= wdata[4:0];
        3'd2: pcode_val <= wdata[4:0];
        3'd3: begin nsel_val <= wdata[2:0]; nsel_wr <= 1'b1; end
        default: ;
      endcase
    end

  assign nsel = nsel_ov ? nsel_val : nsel_strap;

  always_comb
    case (addr)
      3'd0: rdata = {5'b0, nsel_ov, pcode_ov, band_ov};
      3'd1: rdata = {3'b0, band_val};
      3'd2: rdata = {3'b0, pcode_val};
      3'd3: rdata = {5'b0, nsel_val};
      3'd4: rdata = {5'b0, ssen, cal_fail, lock};
      3'd5: rdata = {3'b0, band};
      3'd6: rdata = {3'b0, pcode};
      default: rdata = {5'b0, nsel};
    endcase
endmodule
