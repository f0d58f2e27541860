// ----------------------------------------------------------------------------
// trim_reg.sv   serial trim register with OTP load
// ----------------------------------------------------------------------------

module trim_reg (
  input  logic       sclk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       sle,
  input  logic       otp_load,
  input  logic [9:0] otp_code,
  output logic       sdo,
  output logic [9:0] d
);

  logic [9:0] shift;

  // shift register, held while a load is sampled
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      shift <= '0;
    else if (!sle && !otp_load)
      shift <= {shift[8:0], sdi};
  end

  // code register; otp_load wins so that a boot load can't be overwritten
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      d <= '0;
    else if (otp_load)
      d <= otp_code;
    else if (sle)
      d <= shift;
  end

  assign sdo = shift[9];

endmodule
