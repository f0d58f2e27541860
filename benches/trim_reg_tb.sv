// ----------------------------------------------------------------------------
// trim_reg_tb.sv   self-checking bench of the trim register
// ----------------------------------------------------------------------------

module trim_reg_tb;

  timeunit      1ns;
  timeprecision 100ps;

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------

  localparam int  SEED       = 4021;
  localparam int  CYCLES     = 4000;
  localparam int  PERIOD     = 20;      // ns, sclk at 50 MHz
  localparam int  HALF       = PERIOD / 2;
  localparam real SETTLE     = 0.5;     // ns from an event to the comparison
  localparam int  SLE_PCT    = 15;
  localparam int  OTP_PCT    = 12;
  localparam int  RESET_PCT  = 3;
  localparam int  IDLE_PCT   = 5;
  localparam int  RESET_MAX  = 50;      // ns
  localparam int  IDLE_MAX   = 8;       // cycles

  // ----------------------------------------------------------------------------
  // Register under test
  // ----------------------------------------------------------------------------

  logic       sclk     = 1'b0;
  logic       rst_n    = 1'b1;
  logic       sdi      = 1'b0;
  logic       sle      = 1'b0;
  logic       otp_load = 1'b0;
  logic [9:0] otp_code = '0;
  logic       sdo;
  logic [9:0] d;

  trim_reg dut (.*);

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------

  logic [9:0] model_shift;
  logic [9:0] model_d;

  int    seed     = SEED;
  int    failures = 0;
  int    checks   = 0;
  string phase    = "start";

  task automatic model_reset();
    model_shift = '0;
    model_d     = '0;
  endtask

  // rising sclk, inputs as sampled at the edge
  task automatic model_rise();
    if (rst_n === 1'b1)
      case ({otp_load, sle})
        2'b00:   model_shift = {model_shift[8:0], sdi};
        2'b01:   model_d     = model_shift;
        default: model_d     = otp_code;
      endcase
  endtask

  function automatic logic [9:0] register_word(int b1, int b2);
    logic [4:0] high = b1[4:0] ^ 5'b10000;
    return {high, b2[4:0]};
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic fail(string what);
    failures++;
    $display("FAIL %s at %0t ns: %s", phase, $time, what);
  endtask

  // Copy the register's state into the model after a mismatch, so that one
  // slip is counted once and not again at every later edge.
  task automatic compare(string event_name);
    #(SETTLE);
    checks++;
    if (d !== model_d || sdo !== model_shift[9]) begin
      fail($sformatf("after %s, d %b sdo %b, model d %b sdo %b",
                     event_name, d, sdo, model_d, model_shift[9]));
      model_d     = d;
      model_shift = dut.shift;
    end
  endtask

  task automatic expect_d(logic [9:0] want, string what);
    checks++;
    if (d !== want)
      fail($sformatf("%s, d %b, expected %b", what, d, want));
  endtask

  task automatic expect_sdo(logic want, string what);
    checks++;
    if (sdo !== want)
      fail($sformatf("%s, sdo %b, expected %b", what, sdo, want));
  endtask

  // ----------------------------------------------------------------------------
  // Drive
  // ----------------------------------------------------------------------------

  // one sclk period from the low phase, ending SETTLE after the falling edge
  task automatic clock();
    #(HALF);
    sclk = 1'b1;
    model_rise();
    compare("rising sclk");

    #(HALF - SETTLE);
    sclk = 1'b0;
    compare("falling sclk");
  endtask

  task automatic reset_idle();
    #(HALF);
    rst_n = 1'b0;
    model_reset();
    compare("rst_n asserted");

    #(HALF);
    rst_n = 1'b1;
    compare("rst_n released");
  endtask

  task automatic shift_word(logic [9:0] word);
    sle      = 1'b0;
    otp_load = 1'b0;
    for (int i = 9; i >= 0; i--) begin
      sdi = word[i];
      clock();
    end
  endtask

  task automatic load_frame();
    sle = 1'b1;
    clock();
    sle = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Directed cases
  // ----------------------------------------------------------------------------

  task automatic boot_from_idle();
    logic [9:0] code = register_word(9, 27);

    phase    = "boot";
    otp_code = code;
    reset_idle();
    expect_d('0, "after reset");

    #(3 * PERIOD);
    otp_load = 1'b1;
    #(3 * PERIOD);
    expect_d('0, "otp_load high with sclk idle");

    for (int k = 0; k < 4; k++) begin
      clock();
      expect_d(code, $sformatf("boot edge %0d", k + 1));
    end
    otp_load = 1'b0;

    otp_code = ~code;
    for (int k = 0; k < 3; k++) begin
      sdi = k[0];
      clock();
    end
    expect_d(code, "after boot, otp_load low");
  endtask

  task automatic load_contest();
    logic [9:0] serial = 10'b1100101001;
    logic [9:0] stored = 10'b0011010110;

    phase = "otp_load against sle";
    shift_word(serial);
    sle      = 1'b1;
    otp_load = 1'b1;
    otp_code = stored;
    clock();
    sle      = 1'b0;
    otp_load = 1'b0;
    expect_d(stored, "sle and otp_load in one cycle");
    expect_sdo(serial[9], "shift register during the loads");

    load_frame();
    expect_d(serial, "sle alone after the contest");
  endtask

  task automatic readback();
    logic [9:0] word = 10'b1011000111;
    logic [9:0] seen;

    phase = "readback";
    shift_word(word);
    expect_sdo(word[9], "after ten bits");

    for (int i = 9; i >= 0; i--) begin
      seen[i] = sdo;
      sdi     = ~word[i];
      clock();
    end
    checks++;
    if (seen !== word)
      fail($sformatf("read back %b, shifted in %b", seen, word));
  endtask

  task automatic frame(int b1, int b2);
    logic [9:0] word = register_word(b1, b2);

    phase = $sformatf("frame B1 %0d B2 %0d", b1, b2);
    shift_word(word);
    load_frame();
    expect_d(word, "after sle");
    checks++;
    if ((d[9:5] ^ 5'b10000) !== b1[4:0] || d[4:0] !== b2[4:0])
      fail($sformatf("d %b holds other words", d));
  endtask

  task automatic reset_code();
    phase = "reset code";
    checks++;
    if (register_word(16, 0) !== 10'd0 || register_word(23, 12) !== 10'h0ec)
      fail("register words of B1 16 B2 0 and B1 23 B2 12");

    shift_word(register_word(31, 31));
    load_frame();
    reset_idle();
    expect_d('0, "after reset");
    expect_sdo(1'b0, "after reset");

    frame(16, 0);
    expect_d('0, "frame of the reset code");
  endtask

  // ----------------------------------------------------------------------------
  // Random sequence
  // ----------------------------------------------------------------------------

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // Icarus gets a conditional operator on strings wrong, so this uses if
  function automatic string join_event(string events, string name);
    if (events == "")
      return name;
    return {events, ", ", name};
  endfunction

  // Time runs in 1 ns ticks. rst_n is never released on a rising sclk,
  // because that is a recovery check for timing and not for this bench.
  task automatic random_sequence();
    int reset_on  = -1;
    int reset_off = -1;
    int idle      = 0;

    phase = "random";
    for (int tick = 0; tick < CYCLES * PERIOD; tick++) begin
      int    position = tick % PERIOD;
      string events   = "";

      // clock, or an idle sclk
      if (position == 0) begin
        if (idle > 0)
          idle--;
        else if (draw(100) < IDLE_PCT)
          idle = 1 + draw(IDLE_MAX);
        else begin
          sclk = 1'b1;
          model_rise();
          events = "rising sclk";
        end
      end
      if (position == HALF && sclk) begin
        sclk   = 1'b0;
        events = "falling sclk";
      end

      // inputs
      if (position == HALF + 1) begin
        sdi      = draw(2);
        sle      = draw(100) < SLE_PCT;
        otp_load = draw(100) < OTP_PCT;
        otp_code = draw(1024);
        events   = "new inputs";
      end

      // reset
      if (reset_on < 0 && position == HALF + 1 && draw(100) < RESET_PCT) begin
        reset_on  = tick + 1 + draw(PERIOD - 1);
        reset_off = reset_on + 1 + draw(RESET_MAX);
        if (reset_on % PERIOD == 0)
          reset_on++;
        if (reset_off % PERIOD == 0)
          reset_off++;
      end
      if (tick == reset_on) begin
        rst_n  = 1'b0;
        model_reset();
        events = join_event(events, "rst_n asserted");
      end
      if (tick == reset_off) begin
        rst_n    = 1'b1;
        reset_on = -1;
        events   = join_event(events, "rst_n released");
      end

      if (events != "") begin
        phase = $sformatf("random cycle %0d", tick / PERIOD);
        compare(events);
        #(1 - SETTLE);
      end
      else
        #1;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    reset_idle();
    reset_code();
    boot_from_idle();
    load_contest();
    readback();
    frame(23, 12);
    frame(0, 31);
    frame(31, 0);
    frame(15, 16);

    random_sequence();

    $display("trim_reg_tb: %0d checks, %0d random cycles, seed %0d", checks, CYCLES, SEED);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
