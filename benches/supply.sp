* willow-trim supply current in the settled state, from a transient
* ----------------------------------------------------------------------------
* supply.sp   supply current after power-up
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
save v(vref) i(vdd) i(vddd) v(xref.va) v(xref.vb) v(xref.ctl) v(xref.pg) v(xref.pc) v(xref.icore)
tran 0.5u 200u uic
meas tran idd_avg avg i(vdd) from=180u to=200u
meas tran iddd_avg avg i(vddd) from=180u to=200u
meas tran vref_avg avg v(vref) from=180u to=200u
let idd_ua = -idd_avg * 1e6
let iddd_na = -iddd_avg * 1e9
let vout_mv = vref_avg * 1000
echo "idd_ua = $&idd_ua"
echo "vout_mv = $&vout_mv"
echo "iddd_na = $&iddd_na"

* key nodes at the end of the run
let last = length(time) - 1
let va_mv = v(xref.va)[last] * 1000
let vb_mv = v(xref.vb)[last] * 1000
let ctl_mv = v(xref.ctl)[last] * 1000
let pg_mv = v(xref.pg)[last] * 1000
let pc_mv = v(xref.pc)[last] * 1000
let icore_mv = v(xref.icore)[last] * 1000
echo "va_mv = $&va_mv"
echo "vb_mv = $&vb_mv"
echo "ctl_mv = $&ctl_mv"
echo "pg_mv = $&pg_mv"
echo "pc_mv = $&pc_mv"
echo "icore_mv = $&icore_mv"
.endc
.end
