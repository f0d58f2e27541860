* willow-trim output at the reset code, from all nodes at 0 V
* ----------------------------------------------------------------------------
* ref.sp   output at the reset code after power-up
* ----------------------------------------------------------------------------
.include netlists/willow_ref.sp

* supplies, 10 us ramps from 0 V
vdd   vdd  0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})

* trim word at zero, through the register's output resistance
.include benches/word_zero.inc

xref  vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref
cload vref 0 2p

.control
save v(vref)
tran 0.5u 200u uic
meas tran vref_avg avg v(vref) from=190u to=200u
let vout_mv = vref_avg * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
