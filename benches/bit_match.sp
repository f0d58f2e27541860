* willow-trim trim DAC bit weights against their diodes, with the kit's mismatch
* ----------------------------------------------------------------------------
* bit_match.sp   bit weight errors of both DAC stages
* ----------------------------------------------------------------------------

* ---- stage 1 ----------------------------------------------------------------
* Diode of 16 units fed 2 uA, fixed output of 14 units, bits of 2 and 1 units
* and stacks of 2, 4 and 8. Every drain is held at the diode's level, as the
* cascodes hold it in the DAC, and each output's current is read in its own
* 0 V source.
.subckt stage1 vdd vss
iin    vdd  g  2u
xd01  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd02  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd03  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd04  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd05  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd06  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd07  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd08  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd09  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd10  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd11  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd12  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd13  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd14  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd15  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd16  g  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ehold  hold  vss  g  vss  1
vfix   hold  f    0
xf01  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf02  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf03  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf04  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf05  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf06  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf07  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf08  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf09  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf10  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf11  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf12  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf13  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf14  f  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vb4    hold  b4   0
xb4a   b4  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4b   b4  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vb3    hold  b3   0
xb3a   b3  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vb2    hold  b2   0
xb2a   b2  g  b2_1  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2b   b2_1  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vb1    hold  b1   0
xb1a   b1  g  b1_1  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1b   b1_1  g  b1_2  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1c   b1_2  g  b1_3  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1d   b1_3  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vb0    hold  b0   0
xb0a   b0  g  b0_1  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0b   b0_1  g  b0_2  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0c   b0_2  g  b0_3  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0d   b0_3  g  b0_4  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0e   b0_4  g  b0_5  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0f   b0_5  g  b0_6  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0g   b0_6  g  b0_7  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb0h   b0_7  g  vss  vss  sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends stage1

* ---- stage 2 ----------------------------------------------------------------
* Diode of 64 units fed 2 uA, fixed output of 64 units, bits of 1 unit and
* stacks of 2, 4, 8 and 16.
.subckt stage2 vdd vss
iin    g    vss  2u
xd01  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd02  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd03  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd04  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd05  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd06  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd07  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd08  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd09  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd10  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd11  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd12  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd13  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd14  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd15  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd16  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd17  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd18  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd19  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd20  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd21  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd22  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd23  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd24  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd25  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd26  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd27  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd28  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd29  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd30  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd31  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd32  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd33  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd34  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd35  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd36  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd37  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd38  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd39  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd40  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd41  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd42  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd43  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd44  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd45  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd46  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd47  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd48  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd49  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd50  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd51  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd52  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd53  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd54  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd55  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd56  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd57  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd58  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd59  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd60  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd61  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd62  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd63  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd64  g  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
ehold  hold  vss  g  vss  1
vfix   f  hold   0
xf01  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf02  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf03  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf04  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf05  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf06  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf07  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf08  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf09  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf10  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf11  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf12  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf13  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf14  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf15  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf16  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf17  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf18  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf19  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf20  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf21  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf22  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf23  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf24  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf25  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf26  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf27  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf28  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf29  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf30  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf31  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf32  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf33  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf34  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf35  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf36  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf37  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf38  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf39  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf40  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf41  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf42  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf43  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf44  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf45  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf46  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf47  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf48  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf49  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf50  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf51  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf52  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf53  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf54  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf55  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf56  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf57  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf58  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf59  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf60  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf61  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf62  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf63  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf64  f  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vb4    b4  hold   0
xb400  b4  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vb3    b3  hold   0
xb300  b3_1  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb301  b3  g  b3_1  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vb2    b2  hold   0
xb200  b2_1  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb201  b2_2  g  b2_1  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb202  b2_3  g  b2_2  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb203  b2  g  b2_3  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vb1    b1  hold   0
xb100  b1_1  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb101  b1_2  g  b1_1  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb102  b1_3  g  b1_2  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb103  b1_4  g  b1_3  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb104  b1_5  g  b1_4  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb105  b1_6  g  b1_5  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb106  b1_7  g  b1_6  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb107  b1  g  b1_7  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vb0    b0  hold   0
xb000  b0_1  g  vdd  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb001  b0_2  g  b0_1  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb002  b0_3  g  b0_2  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb003  b0_4  g  b0_3  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb004  b0_5  g  b0_4  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb005  b0_6  g  b0_5  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb006  b0_7  g  b0_6  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb007  b0_8  g  b0_7  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb008  b0_9  g  b0_8  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb009  b0_10  g  b0_9  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb010  b0_11  g  b0_10  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb011  b0_12  g  b0_11  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb012  b0_13  g  b0_12  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb013  b0_14  g  b0_13  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb014  b0_15  g  b0_14  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb015  b0  g  b0_15  vdd  sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends stage2

* ---- 24 copies of each stage, each unit a separate instance -------------
vdd  vdd  0  {vdd}
xs1c01  vdd  0  stage1
xs1c02  vdd  0  stage1
xs1c03  vdd  0  stage1
xs1c04  vdd  0  stage1
xs1c05  vdd  0  stage1
xs1c06  vdd  0  stage1
xs1c07  vdd  0  stage1
xs1c08  vdd  0  stage1
xs1c09  vdd  0  stage1
xs1c10  vdd  0  stage1
xs1c11  vdd  0  stage1
xs1c12  vdd  0  stage1
xs1c13  vdd  0  stage1
xs1c14  vdd  0  stage1
xs1c15  vdd  0  stage1
xs1c16  vdd  0  stage1
xs1c17  vdd  0  stage1
xs1c18  vdd  0  stage1
xs1c19  vdd  0  stage1
xs1c20  vdd  0  stage1
xs1c21  vdd  0  stage1
xs1c22  vdd  0  stage1
xs1c23  vdd  0  stage1
xs1c24  vdd  0  stage1
xs2c01  vdd  0  stage2
xs2c02  vdd  0  stage2
xs2c03  vdd  0  stage2
xs2c04  vdd  0  stage2
xs2c05  vdd  0  stage2
xs2c06  vdd  0  stage2
xs2c07  vdd  0  stage2
xs2c08  vdd  0  stage2
xs2c09  vdd  0  stage2
xs2c10  vdd  0  stage2
xs2c11  vdd  0  stage2
xs2c12  vdd  0  stage2
xs2c13  vdd  0  stage2
xs2c14  vdd  0  stage2
xs2c15  vdd  0  stage2
xs2c16  vdd  0  stage2
xs2c17  vdd  0  stage2
xs2c18  vdd  0  stage2
xs2c19  vdd  0  stage2
xs2c20  vdd  0  stage2
xs2c21  vdd  0  stage2
xs2c22  vdd  0  stage2
xs2c23  vdd  0  stage2
xs2c24  vdd  0  stage2

.control
op
print all > bit_currents.txt
echo "copies = 24"
.endc
.end
