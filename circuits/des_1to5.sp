* 1:5 deserializer

* Q4 holds the oldest bit and Q0 the newest. The shift register moves on the
* rising edge of CK2 and the parallel register loads on the rising edge of
* WCLK. Junction areas and perimeters are left at 0 for the kit model to
* compute.
.subckt des_1to5 D CK2 WCLK Q4 Q3 Q2 Q1 Q0 VDD VSS

* buffer the shift clock
XMP1 ck2b CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1 ck2b CK2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 ck_shift ck2b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN2 ck_shift ck2b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* buffer the load clock
XMP3 wclkb WCLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN3 wclkb WCLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 ck_load wclkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMN4 ck_load wclkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* shift register
XS0 D ck_shift s0 VDD VSS tspc_dff
XS1 s0 ck_shift s1 VDD VSS tspc_dff
XS2 s1 ck_shift s2 VDD VSS tspc_dff
XS3 s2 ck_shift s3 VDD VSS tspc_dff
XS4 s3 ck_shift s4 VDD VSS tspc_dff

* parallel register
XL0 s0 ck_load Q0 VDD VSS tspc_dff
XL1 s1 ck_load Q1 VDD VSS tspc_dff
XL2 s2 ck_load Q2 VDD VSS tspc_dff
XL3 s3 ck_load Q3 VDD VSS tspc_dff
XL4 s4 ck_load Q4 VDD VSS tspc_dff

* estimated wire load
XCW1 ck_shift VSS cparasitic c=15f
XCW2 ck_load VSS cparasitic c=10f
XCW3 Q0 VSS cparasitic c=10f
XCW4 Q1 VSS cparasitic c=10f
XCW5 Q2 VSS cparasitic c=10f
XCW6 Q3 VSS cparasitic c=10f
XCW7 Q4 VSS cparasitic c=10f
.ends des_1to5
