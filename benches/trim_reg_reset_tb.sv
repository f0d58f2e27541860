// ----------------------------------------------------------------------------
// trim_reg_reset_tb.sv   unknown outputs of the trim register after reset
// ----------------------------------------------------------------------------

module trim_reg_reset_tb;

  timeunit      1ns;
  timeprecision 100ps;

  localparam int PERIOD = 20;   // ns
  localparam int HALF   = PERIOD / 2;

  // ----------------------------------------------------------------------------
  // Register under test
  // ----------------------------------------------------------------------------

  logic       sclk     = 1'b0;
  logic       rst_n    = 1'b1;
  logic       sdi      = 1'b1;
  logic       sle      = 1'b0;
  logic       otp_load = 1'b0;
  logic [9:0] otp_code = 10'b1010011100;
  logic       sdo;
  logic [9:0] d;

  trim_reg dut (.*);

  int    unknown_outputs = 0;
  int    checks          = 0;
  bit    running         = 1'b0;
  string phase;

  // free-running sclk, enabled by running
  always begin
    #(HALF);
    if (running)
      sclk = ~sclk;
  end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic count_unknown(string moment);
    int bits = 0;

    checks++;
    for (int i = 0; i < 10; i++)
      if ($isunknown(d[i]))
        bits++;
    if ($isunknown(sdo))
      bits++;
    if (bits > 0) begin
      unknown_outputs += bits;
      $display("UNKNOWN %s, %s at %0t ns: d %b sdo %b", phase, moment, $time, d, sdo);
    end
  endtask

  // Force every flop to x before a case, as at power-up. The bench stops
  // without a figure if that fails, since the test would then prove nothing.
  task automatic scramble();
    force dut.shift = 'x;
    force dut.d     = 'x;
    #1;
    release dut.shift;
    release dut.d;
    #1;
    if (!$isunknown(sdo) || !$isunknown(d)) begin
      $display("trim_reg_reset_tb: outputs d %b sdo %b are known before reset", d, sdo);
      $fatal(1, "scramble failed");
    end
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  task automatic reset_idle(logic level);
    phase = $sformatf("sclk idle %b, sle %b, otp_load %b", level, sle, otp_load);
    running = 1'b0;
    sclk    = level;
    #(PERIOD);
    scramble();

    rst_n = 1'b0;
    #1 count_unknown("rst_n asserted");
    #(PERIOD) count_unknown("rst_n held");

    rst_n = 1'b1;
    #1 count_unknown("rst_n released");
    #(PERIOD) count_unknown("sclk still idle");
  endtask

  // rst_n is asserted and released a quarter period after a rising edge
  task automatic reset_running();
    phase = $sformatf("sclk running, sle %b, otp_load %b", sle, otp_load);
    sclk    = 1'b0;
    running = 1'b1;
    @(posedge sclk);
    scramble();

    @(posedge sclk);
    #(HALF / 2) rst_n = 1'b0;
    #1 count_unknown("rst_n asserted");
    repeat (3) begin
      @(posedge sclk);
      #1 count_unknown("edge under reset");
    end

    #(HALF / 2) rst_n = 1'b1;
    #1 count_unknown("rst_n released");
    repeat (12) begin
      @(posedge sclk);
      #1 count_unknown("edge after reset");
      @(negedge sclk);
      #1 count_unknown("falling edge after reset");
    end
    running = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    for (int mode = 0; mode < 4; mode++) begin
      {otp_load, sle} = mode[1:0];
      reset_idle(1'b0);
      reset_idle(1'b1);
      reset_running();
    end

    $display("trim_reg_reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
