* willow-trim start-up after a 10 us supply ramp, vddd held at 0 V
* ----------------------------------------------------------------------------
* startup.sp   settling time after a supply ramp
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

vdd   vdd  0 pwl(0 0 10u {vdd})
vddd  vddd 0 0

* trim word at zero
.include benches/word_zero.inc

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

* The final value is the mean of the last 20 us, and gives a figure only
* within 540 to 660 mV. An operating point would serve too, but it does not
* converge at typical, 2.7 V and -40 C. willow.measure takes the figures.
.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 0.2u 300u uic
wrdata startup_wave.data v(vref)
.endc
.end
