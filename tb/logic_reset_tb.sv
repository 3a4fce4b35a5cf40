`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_sel = 1'b0;
  logic       reg_write = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic       nsel;
  logic       clamp_lo;
  logic       clamp_hi;
  logic       cp_en;
  logic       lock;
  logic       settle;

  pll_logic dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fb_clk    (fb_clk),
    .reg_sel   (reg_sel),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .nsel      (nsel),
    .clamp_lo  (clamp_lo),
    .clamp_hi  (clamp_hi),
    .cp_en     (cp_en),
    .lock      (lock),
    .settle    (settle)
  );

  always #3.2 clk = ~clk;
  always #3.3 fb_clk = ~fb_clk;

  int unknown_outputs = 0;

  task automatic count_unknown(input string phase);
    logic [7:0] read_data [4];
    for (int address = 0; address < 4; address++) begin
      @(negedge clk);
      reg_sel  = 1'b1;
      reg_addr = 2'(address);
      #0.1;
      read_data[address] = reg_rdata;
    end
    @(negedge clk);
    reg_sel = 1'b0;
    reg_addr = 2'd0;
    #0.1;
    if ($isunknown(band))     begin unknown_outputs++; $display("%s: band = %b", phase, band); end
    if ($isunknown(nsel))     begin unknown_outputs++; $display("%s: nsel = %b", phase, nsel); end
    if ($isunknown(clamp_lo)) begin unknown_outputs++; $display("%s: clamp_lo = %b", phase, clamp_lo); end
    if ($isunknown(clamp_hi)) begin unknown_outputs++; $display("%s: clamp_hi = %b", phase, clamp_hi); end
    if ($isunknown(cp_en))    begin unknown_outputs++; $display("%s: cp_en = %b", phase, cp_en); end
    if ($isunknown(lock))     begin unknown_outputs++; $display("%s: lock = %b", phase, lock); end
    if ($isunknown(settle))   begin unknown_outputs++; $display("%s: settle = %b", phase, settle); end
    if ($isunknown(reg_rdata)) begin
      unknown_outputs++;
      $display("%s: reg_rdata = %b with reg_sel low", phase, reg_rdata);
    end
    for (int address = 0; address < 4; address++)
      if ($isunknown(read_data[address])) begin
        unknown_outputs++;
        $display("%s: register %0d reads %b", phase, address, read_data[address]);
      end
  endtask

  initial begin
    repeat (10) @(posedge clk);
    count_unknown("in reset");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    count_unknown("after reset");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
