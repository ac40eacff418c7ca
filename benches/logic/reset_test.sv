// Reset test of safvane_ctrl: every output bit must be 0 or 1 once reset is asserted.
`timescale 1ns / 1ps

module reset_test;

  logic       refclk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       wr = 1'b0;
  logic [8:0] cnt = 9'd0;
  logic       lead = 1'b0;
  logic       lag = 1'b0;

  logic [7:0] rdata;
  logic       pd, vpre_en, inj_en, pd_en, n6, bypass, cnt_en, cnt_clr, lock, cal_fail;
  logic [3:0] band;
  logic [4:0] icp, vpre;

  wire [31:0] outputs = {rdata, pd, band, icp, vpre, vpre_en, inj_en, pd_en, n6, bypass, cnt_en, cnt_clr,
                         lock, cal_fail};

  logic [31:0] unknown = 32'd0;

  safvane_ctrl dut (.*);

  always #5 refclk = ~refclk;

  task automatic sample();
    for (int i = 0; i < 32; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  initial begin
    // Flops hold x until reset arrives, so sampling starts only once it is asserted
    #12 rst_n = 1'b0;
    #1 sample();
    repeat (3) begin
      @(negedge refclk);
      sample();
    end

    #2 rst_n = 1'b1;
    repeat (20) begin
      @(negedge refclk);
      sample();
      @(posedge refclk);
      #1 sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    for (int i = 0; i < 32; i++)
      if (unknown[i])
        $display("unknown output bit %0d (0 is cal_fail, 31 is rdata[7])", i);
    $finish;
  end

endmodule
