// Control logic reset test
`timescale 1ns / 1ps

module ctrl_reset;

  localparam realtime HALF = 15.625ns;

  logic clk = 1'b0, rst_n = 1'b1, band = 1'b0, pd = 1'b0;
  wire mute, imn_on, omn_on;
  int unknown = 0;
  int samples = 0;

  stebra_ctrl dut (.*);

  task automatic sample(string where);
    samples++;
    if ($isunknown(mute)) begin unknown++; $display("ctrl_reset: mute is %b %s", mute, where); end
    if ($isunknown(imn_on)) begin unknown++; $display("ctrl_reset: imn_on is %b %s", imn_on, where); end
    if ($isunknown(omn_on)) begin unknown++; $display("ctrl_reset: omn_on is %b %s", omn_on, where); end
  endtask

  task automatic clocks(int count, string where);
    repeat (count) begin
      #HALF clk = 1'b1;
      #HALF clk = 1'b0;
      sample(where);
    end
  endtask

  initial begin
    // Assert reset from the power-up state with CLK stopped
    #5 $display("ctrl_reset: outputs %b%b%b before reset", mute, imn_on, omn_on);
    #5 rst_n = 1'b0;
    #10 sample("in reset with CLK stopped");

    // Hold reset while CLK runs, then release it in each band
    clocks(4, "in reset with CLK running");
    rst_n = 1'b1;
    clocks(60, "after reset in band 0");
    band = 1'b1;
    clocks(60, "after a change to band 1");
    pd = 1'b1;
    #10 sample("in PD");
    pd = 1'b0;
    clocks(60, "after PD");

    $display("ctrl_reset: %0d unknown outputs in %0d samples", unknown, samples);
    $finish;
  end

endmodule
