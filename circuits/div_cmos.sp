* CMOS clock divider

* The divide-by-5 and divide-by-3 run on the falling edge of CK2, half a CK2
* period after the deserializer's shift edge. Both feed back through a NOR,
* so every state leads into the counting cycle within three clocks and no
* reset is needed. Junction areas and perimeters are left at 0 for the kit
* model to compute.
.subckt div_cmos CK2 RATE1 RATE0 WCLK RCLK DIVCLK VDD VSS

* invert CK2
XMP1 ckn CK2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN1 ckn CK2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* divide by 5
XMP2 nor5a q5b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP3 d5 q5c nor5a VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 d5 q5b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 d5 q5c VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF5A d5 ckn q5a VDD VSS tspc_dff
XF5B q5a ckn q5b VDD VSS tspc_dff
XF5C q5b ckn q5c VDD VSS tspc_dff

* buffer WCLK
XMP4 wclkb q5a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMN4 wclkb q5a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP5 WCLK wclkb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
XMN5 WCLK wclkb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* divide WCLK by 2
XMP6 d2 q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN6 d2 q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF2 d2 WCLK q2 VDD VSS tspc_dff
XMP7 rclkb q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN7 rclkb q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP8 RCLK rclkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMN8 RCLK rclkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* divide by 3
XMP9 nor3a q3a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP10 d3 q3b nor3a VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN9 d3 q3a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN10 d3 q3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF3A d3 ckn q3a VDD VSS tspc_dff
XF3B q3a ckn q3b VDD VSS tspc_dff

* decode RATE
XMP11 rate0b RATE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN11 rate0b RATE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP12 sel3a RATE1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP13 sel3 RATE0 sel3a VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN12 sel3 RATE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN13 sel3 RATE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP14 selwa RATE1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP15 selw rate0b selwa VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN14 selw RATE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN15 selw rate0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* select DIVCLK
XMP16 m3 q3a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP17 m3 sel3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN16 m3 q3a m3a VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN17 m3a sel3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP18 mw WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP19 mw selw VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN18 mw WCLK mwa VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN19 mwa selw VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP20 mr q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP21 mr RATE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN20 mr q2 mra VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN21 mra RATE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP22 divsel m3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP23 divsel mw VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP24 divsel mr VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN22 divsel m3 dv1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN23 dv1 mw dv2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN24 dv2 mr VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* buffer DIVCLK
XMP25 divselb divsel VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN25 divselb divsel VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP26 DIVCLK divselb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMN26 DIVCLK divselb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* estimated wire load
XCW1 WCLK VSS cparasitic c=40f
XCW2 RCLK VSS cparasitic c=20f
XCW3 DIVCLK VSS cparasitic c=20f
XCW4 ckn VSS cparasitic c=5f
.ends div_cmos
