* ----------------------------------------------------------------------------
* trim_dac.sp   two-stage current-mirror trim DAC
* ----------------------------------------------------------------------------

.subckt trim_dac vdd vss iin out b1_0 b1_1 b1_2 b1_3 b1_4 b2_0 b2_1 b2_2 b2_3 b2_4

* ---- stage 1 input ----------------------------------------------------------
* The diode sits under a second diode whose gate level, iin, biases every
* stage 1 cascode, so the outputs see the drain voltage of the input.
xn1top    iin     iin    n1g     vss  sg13_hv_nmos  w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ cascode bias diode, 2.0 uA, gm/ID 23
xn1d01    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ diode unit, 125 nA, gm/ID 12
xn1d02    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d03    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d04    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d05    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d06    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d07    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d08    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d09    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d10    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d11    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d12    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d13    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d14    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d15    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d16    n1g     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- stage 1 outputs --------------------------------------------------------

* fixed, 14 units: nine through xn1fcas, and one through each bit's p2g cascode
xn1f01    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ unit, 125 nA, gm/ID 12
xn1f02    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f03    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f04    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f05    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f06    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f07    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f08    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f09    n1f     n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f10    ct1_4   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ fixed unit through b1_4's p2g cascode
xn1f11    ct1_3   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f12    ct1_2   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f13    ct1_1   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1f14    ct1_0   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1fcas   p2g     iin    n1f     vss  sg13_hv_nmos  w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u    $ cascode of 9 units, 1.125 uA, gm/ID 23

* b1_4 and b1_3, two units and one unit
xn1b4a    n1b4    n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ unit, 125 nA, gm/ID 12
xn1b4b    n1b4    n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b4cas  p2g     iin    ct1_4   vss  sg13_hv_nmos  w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ to p2g, bit and fixed unit, 375 nA
xn1b4cad  vdd     iin    cd1_4   vss  sg13_hv_nmos  w=2.25u l=1u as=0.765p ad=0.765p ps=5.18u pd=5.18u    $ to vdd, bit and keep-alive, 281 nA
xn1k4     cd1_4   n1g    vss     vss  sg13_hv_nmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keep-alive, 31 nA, holds cd1 when the bit is set
xn1b3a    n1b3    n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ unit, 125 nA, gm/ID 12
xn1b3cas  p2g     iin    ct1_3   vss  sg13_hv_nmos  w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ to p2g, bit and fixed unit, 250 nA
xn1b3cad  vdd     iin    cd1_3   vss  sg13_hv_nmos  w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u    $ to vdd, bit and keep-alive, 156 nA
xn1k3     cd1_3   n1g    vss     vss  sg13_hv_nmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b1_2 to b1_0, two, four and eight units in series
xn1b2a    n1b2    n1g    n1b2_1  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ stack of 2, 63 nA, gm/ID 15
xn1b2b    n1b2_1  n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b2cas  p2g     iin    ct1_2   vss  sg13_hv_nmos  w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ to p2g, bit and fixed unit, 188 nA
xn1b2cad  vdd     iin    cd1_2   vss  sg13_hv_nmos  w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u    $ to vdd, bit and keep-alive, 94 nA
xn1k2     cd1_2   n1g    vss     vss  sg13_hv_nmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1b1a    n1b1    n1g    n1b1_1  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ stack of 4, 31 nA, gm/ID 19
xn1b1b    n1b1_1  n1g    n1b1_2  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b1c    n1b1_2  n1g    n1b1_3  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b1d    n1b1_3  n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b1cas  p2g     iin    ct1_1   vss  sg13_hv_nmos  w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u    $ to p2g, bit and fixed unit, 156 nA
xn1b1cad  vdd     iin    cd1_1   vss  sg13_hv_nmos  w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ to vdd, bit and keep-alive, 62 nA
xn1k1     cd1_1   n1g    vss     vss  sg13_hv_nmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1b0a    n1b0    n1g    n1b0_1  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ stack of 8, 16 nA, gm/ID 22
xn1b0b    n1b0_1  n1g    n1b0_2  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0c    n1b0_2  n1g    n1b0_3  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0d    n1b0_3  n1g    n1b0_4  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0e    n1b0_4  n1g    n1b0_5  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0f    n1b0_5  n1g    n1b0_6  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0g    n1b0_6  n1g    n1b0_7  vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0h    n1b0_7  n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1b0cas  p2g     iin    ct1_0   vss  sg13_hv_nmos  w=1.13u l=1u as=0.3842p ad=0.3842p ps=2.94u pd=2.94u    $ to p2g, bit and fixed unit, 141 nA
xn1b0cad  vdd     iin    cd1_0   vss  sg13_hv_nmos  w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ to vdd, bit and keep-alive, 47 nA
xn1k0     cd1_0   n1g    vss     vss  sg13_hv_nmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias currents for the two stage 2 cascode replicas
xn1xa     n1x     n1g    n1x_1   vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ stack of 2, 63 nA, gm/ID 15
xn1xb     n1x_1   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1xcas   p2cas   iin    n1x     vss  sg13_hv_nmos  w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ cascode, 63 nA, gm/ID 26
xn1ya     n1y     n1g    n1y_1   vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ stack of 2, 63 nA, gm/ID 15
xn1yb     n1y_1   n1g    vss     vss  sg13_hv_nmos  w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1ycas   p2casb  iin    n1y     vss  sg13_hv_nmos  w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ cascode, 63 nA, gm/ID 26

* ---- stage 2 input ----------------------------------------------------------
* The diode gate is taken above its cascode, so the diode and every output
* run at the same source-drain voltage, set by p2cas.
xp2dcas   p2g     p2cas  p2d     vdd  sg13_hv_pmos  w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ cascode, 2.0 uA, gm/ID 16
xp2d01    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ diode unit, 31 nA, gm/ID 9
xp2d02    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d03    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d04    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d05    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d06    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d07    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d08    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d09    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d10    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d11    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d12    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d13    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d14    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d15    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d16    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d17    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d18    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d19    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d20    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d21    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d22    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d23    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d24    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d25    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d26    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d27    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d28    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d29    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d30    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d31    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d32    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d33    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d34    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d35    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d36    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d37    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d38    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d39    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d40    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d41    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d42    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d43    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d44    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d45    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d46    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d47    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d48    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d49    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d50    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d51    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d52    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d53    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d54    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d55    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d56    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d57    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d58    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d59    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d60    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d61    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d62    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d63    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d64    p2d     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- stage 2 cascode bias ---------------------------------------------------
* The long devices run in triode and set the mirrors' source-drain voltage
* to about 0.32 V (0.27 V at slow, 0.39 V at fast). The bit stacks need more,
* because their drain-side unit sees only part of it, so the bit cascodes
* take p2casb from a replica of their own with four triode devices, which
* gives them a third more. The diode's cascode stays on p2cas, because its
* own margin at fast is what is left of the mirror's V_SG.
*
* Each replica carries its own sink current. p2casb was once taken from
* p2cas through a triode device with its gate at vss, which cut off as vdd
* fell below about 2.5 V. p2casb then fell to vss, the p2cas replica lost its
* current and rose, the diode's cascode starved, and p2g fell to vss, so the
* bit cascodes passed their units' full current and lifted vref to twice its
* value between about 1.4 and 2.2 V (design notes Sect. 4.7).
xp2xa     p2x1    p2cas  vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ triode, 63 nA
xp2xb     p2x2    p2cas  p2x1    vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2xc     p2x     p2cas  p2x2    vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2xcas   p2cas   p2cas  p2x     vdd  sg13_hv_pmos  w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ cascode replica, 63 nA, gm/ID 16
xp2ya     p2y1    p2casb vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ triode, 63 nA
xp2yb     p2y2    p2casb p2y1    vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2yc     p2y3    p2casb p2y2    vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2yd     p2y     p2casb p2y3    vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2ycas   p2casb  p2casb p2y     vdd  sg13_hv_pmos  w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ bit cascode replica, 63 nA, gm/ID 16

* ---- stage 2 outputs --------------------------------------------------------

* fixed, 64 units: 59 through xp2fcas, and one through each bit's out cascode
xp2f01    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ unit, 31 nA, gm/ID 9
xp2f02    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f03    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f04    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f05    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f06    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f07    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f08    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f09    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f10    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f11    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f12    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f13    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f14    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f15    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f16    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f17    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f18    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f19    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f20    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f21    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f22    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f23    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f24    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f25    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f26    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f27    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f28    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f29    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f30    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f31    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f32    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f33    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f34    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f35    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f36    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f37    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f38    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f39    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f40    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f41    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f42    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f43    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f44    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f45    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f46    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f47    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f48    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f49    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f50    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f51    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f52    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f53    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f54    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f55    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f56    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f57    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f58    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f59    p2f     p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f60    ct2_4   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ fixed unit through b2_4's out cascode
xp2f61    ct2_3   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f62    ct2_2   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f63    ct2_1   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2f64    ct2_0   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2fcas   out     p2cas  p2f     vdd  sg13_hv_pmos  w=14.75u l=1u as=5.015p ad=5.015p ps=30.18u pd=30.18u    $ cascode of 59 units, 1.84 uA, gm/ID 16

* b2_4 to b2_0, 1, 2, 4, 8 and 16 units in series
xp2b4a    p2b4    p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ unit, 31 nA, gm/ID 9
xp2b4cas  out     p2casb ct2_4   vdd  sg13_hv_pmos  w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ to out, bit and fixed unit, 62 nA
xp2b4cad  vss     p2casb cd2_4   vdd  sg13_hv_pmos  w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ to vss, bit and keep-alive, 62 nA
xp2k4     cd2_4   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ keep-alive, 31 nA, holds cd2 when the bit is set
xp2b3a    p2b3_1  p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ stack of 2, 16 nA
xp2b3b    p2b3    p2g    p2b3_1  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b3cas  out     p2casb ct2_3   vdd  sg13_hv_pmos  w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u    $ to out, bit and fixed unit, 47 nA
xp2b3cad  vss     p2casb cd2_3   vdd  sg13_hv_pmos  w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u    $ to vss, bit and keep-alive, 47 nA
xp2k3     cd2_3   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b2a    p2b2_1  p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ stack of 4, 7.8 nA
xp2b2b    p2b2_2  p2g    p2b2_1  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b2c    p2b2_3  p2g    p2b2_2  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b2d    p2b2    p2g    p2b2_3  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b2cas  out     p2casb ct2_2   vdd  sg13_hv_pmos  w=0.625u l=2u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u    $ to out, bit and fixed unit, 39 nA
xp2b2cad  vss     p2casb cd2_2   vdd  sg13_hv_pmos  w=0.625u l=2u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u    $ to vss, bit and keep-alive, 39 nA
xp2k2     cd2_2   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1a    p2b1_1  p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ stack of 8, 3.9 nA
xp2b1b    p2b1_2  p2g    p2b1_1  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1c    p2b1_3  p2g    p2b1_2  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1d    p2b1_4  p2g    p2b1_3  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1e    p2b1_5  p2g    p2b1_4  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1f    p2b1_6  p2g    p2b1_5  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1g    p2b1_7  p2g    p2b1_6  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1h    p2b1    p2g    p2b1_7  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b1cas  out     p2casb ct2_1   vdd  sg13_hv_pmos  w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u    $ to out, bit and fixed unit, 35 nA
xp2b1cad  vss     p2casb cd2_1   vdd  sg13_hv_pmos  w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u    $ to vss, bit and keep-alive, 35 nA
xp2k1     cd2_1   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b001   p2b0_1  p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ stack of 16, 2.0 nA
xp2b002   p2b0_2  p2g    p2b0_1  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b003   p2b0_3  p2g    p2b0_2  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b004   p2b0_4  p2g    p2b0_3  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b005   p2b0_5  p2g    p2b0_4  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b006   p2b0_6  p2g    p2b0_5  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b007   p2b0_7  p2g    p2b0_6  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b008   p2b0_8  p2g    p2b0_7  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b009   p2b0_9  p2g    p2b0_8  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b010   p2b0_10 p2g    p2b0_9  vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b011   p2b0_11 p2g    p2b0_10 vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b012   p2b0_12 p2g    p2b0_11 vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b013   p2b0_13 p2g    p2b0_12 vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b014   p2b0_14 p2g    p2b0_13 vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b015   p2b0_15 p2g    p2b0_14 vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b016   p2b0    p2g    p2b0_15 vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2b0cas  out     p2casb ct2_0   vdd  sg13_hv_pmos  w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u    $ to out, bit and fixed unit, 33 nA
xp2b0cad  vss     p2casb cd2_0   vdd  sg13_hv_pmos  w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u    $ to vss, bit and keep-alive, 33 nA
xp2k0     cd2_0   p2g    vdd     vdd  sg13_hv_pmos  w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- bit switches -----------------------------------------------------------
* Each bit's unit feeds two cascodes of one size on one gate line, one to the
* output (p2g in stage 1, out in stage 2) and one to a rail, through two
* switches at the unit's drain. Both cascodes hold their sources at the same
* voltage, so the unit keeps its current and drain voltage in both states.
* While both switches of a pair conduct at an edge, the unit's current only
* splits between the two cascodes: no switch pair reaches the output, and no
* node that swings between states is tied to it. Each transfer cascode also
* carries one of the stage's fixed units in both states, so it never turns
* off, its source moves by tens of mV rather than half a volt, and a bit that
* turns on reaches the output at once, however small its current. The fixed
* units still all reach the output, so the stage's sum is as before. Each
* dump twin carries a keep-alive current to the rail for the same reason, so
* neither side of a switch pair has floated away when it closes. Both
* cascodes of a bit run at one current density, so that the unit's drain
* stays put between states. The switches sit at the
* units' drains, a few hundred mV from the rail, so each is fully on with its
* gate at the far rail, and drops well under a millivolt.

* b1_0
xs10p     nb1_0   b1_0   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs10n     nb1_0   b1_0   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs10t     ct1_0   b1_0   n1b0    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ to the p2g cascode when set
xs10d     cd1_0   nb1_0  n1b0    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ to the vdd cascode when clear

* b1_1
xs11p     nb1_1   b1_1   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs11n     nb1_1   b1_1   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs11t     ct1_1   b1_1   n1b1    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs11d     cd1_1   nb1_1  n1b1    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b1_2
xs12p     nb1_2   b1_2   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12n     nb1_2   b1_2   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12t     ct1_2   b1_2   n1b2    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12d     cd1_2   nb1_2  n1b2    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b1_3
xs13p     nb1_3   b1_3   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs13n     nb1_3   b1_3   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs13t     ct1_3   b1_3   n1b3    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs13d     cd1_3   nb1_3  n1b3    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b1_4
xs14p     nb1_4   b1_4   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs14n     nb1_4   b1_4   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs14t     ct1_4   b1_4   n1b4    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs14d     cd1_4   nb1_4  n1b4    vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b2_0
xs20p     nb2_0   b2_0   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs20n     nb2_0   b2_0   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs20t     ct2_0   nb2_0  p2b0    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ to the out cascode when set
xs20d     cd2_0   b2_0   p2b0    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ to the vss cascode when clear

* b2_1
xs21p     nb2_1   b2_1   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs21n     nb2_1   b2_1   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs21t     ct2_1   nb2_1  p2b1    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs21d     cd2_1   b2_1   p2b1    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b2_2
xs22p     nb2_2   b2_2   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs22n     nb2_2   b2_2   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs22t     ct2_2   nb2_2  p2b2    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs22d     cd2_2   b2_2   p2b2    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b2_3
xs23p     nb2_3   b2_3   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs23n     nb2_3   b2_3   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs23t     ct2_3   nb2_3  p2b3    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs23d     cd2_3   b2_3   p2b3    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* b2_4
xs24p     nb2_4   b2_4   vdd     vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs24n     nb2_4   b2_4   vss     vss  sg13_hv_nmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs24t     ct2_4   nb2_4  p2b4    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs24d     cd2_4   b2_4   p2b4    vdd  sg13_hv_pmos  w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_dac
