* trim_dac output disturbance at the B1 = 15 to 16 edge
* ----------------------------------------------------------------------------
* dac_edge.sp   out glitch when four stage-1 bits fall together
* ----------------------------------------------------------------------------

vvdd  vdd  0  {vdd}
iin   vdd  iin  2u

* B1 from 01111 to 10000 at 40 us, 13 ns edges through 1 k, as the
* shifters' first inverter gives; B2 at zero
vlow  slow  0  pwl(0 {vdd} 40u {vdd} 40.013u 0)
vhigh shigh 0  pwl(0 0 40u 0 40.013u {vdd})
rb10  slow  b1_0  1k
rb11  slow  b1_1  1k
rb12  slow  b1_2  1k
rb13  slow  b1_3  1k
rb14  shigh b1_4  1k
vb2   b2lo  0  0
rb20  b2lo  b2_0  1k
rb21  b2lo  b2_1  1k
rb22  b2lo  b2_2  1k
rb23  b2lo  b2_3  1k
rb24  b2lo  b2_4  1k

xdac  vdd 0 iin out b1_0 b1_1 b1_2 b1_3 b1_4 b2_0 b2_1 b2_2 b2_3 b2_4 trim_dac
xrout out 0 0 rppd w=1u l=115.6u b=9
cload out 0 2p

.control
save v(out)
tran 1n 80u 0 0.2u
meas tran before find v(out) at=39.9u
meas tran final find v(out) at=80u
meas tran lowest min v(out) from=40u to=80u
meas tran highest max v(out) from=40u to=80u
* dip_mv holds the step itself; excursion_mv is how far out leaves the span
* between its settled values before and after the edge
let dip_mv = (final - lowest) * 1000
let upper = (before + final + abs(before - final)) / 2
let lower = (before + final - abs(before - final)) / 2
let above = highest - upper
let below = lower - lowest
let beyond = (above + below + abs(above - below)) / 2
let excursion_mv = (beyond + abs(beyond)) / 2 * 1000
let peak_mv = (highest - final) * 1000
let step_mv = (final - before) * 1000
echo "step_mv = $&step_mv"
echo "dip_mv = $&dip_mv"
echo "peak_mv = $&peak_mv"
echo "excursion_mv = $&excursion_mv"
.endc
.end
