# ----------------------------------------------------------------------------
# pins.tcl   pin sides of the trim register
# ----------------------------------------------------------------------------

# code to the level shifters on top, OTP word from below
set_io_pin_constraint -region top:*    -pin_names {d[*]}
set_io_pin_constraint -region bottom:* -pin_names {otp_code[*]}

# serial port and controls
set_io_pin_constraint -region left:*   -pin_names {sclk rst_n sdi sle otp_load sdo}
