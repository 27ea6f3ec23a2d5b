* Phase-frequency detector
* MOS junction areas and perimeters are left at 0 and computed by the kit model.

.subckt pfd_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pfd_inv

.subckt pfd_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNA Y A N1 VSS sg13_lv_nmos w=1u l=0.13u
XMNB N1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pfd_nand2

.subckt pfd_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNA Y A N1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMNB N1 B N2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMNC N2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends pfd_nand3

* Edge-triggered flop with its D input tied high and an active-low clear. After a
* clear released while CK is high it waits for the next rising edge.
.subckt pfd_dff CK CLRB Q VDD VSS
XG1 Y4 Y2 Y1 VDD VSS pfd_nand2
XG2 Y1 CK CLRB Y2 VDD VSS pfd_nand3
XG3 Y2 CK Y4 Y3 VDD VSS pfd_nand3
XG4 Y3 CLRB Y4 VDD VSS pfd_nand2
XG5 Y2 QB Q VDD VSS pfd_nand2
XG6 Q Y3 CLRB QB VDD VSS pfd_nand3
.ends pfd_dff

.subckt pfd REFCLK DIVCLK EN UP DN VDD VSS

* reference and divider flops
XFREF REFCLK CLRB UP VDD VSS pfd_dff
XFDIV DIVCLK CLRB DN VDD VSS pfd_dff

* clear when both are high
XGAND UP DN BOTHB VDD VSS pfd_nand2

* reset delay against the dead zone
XD1 BOTHB D1 VDD VSS pfd_inv
XD2 D1 D2 VDD VSS pfd_inv
XD3 D2 D3 VDD VSS pfd_inv
XD4 D3 D4 VDD VSS pfd_inv

* hold both flops clear while EN is low
XGEN D4 EN CLR VDD VSS pfd_nand2
XGCLR CLR CLRB VDD VSS pfd_inv

* estimated wire load
XCW1 UP VSS cparasitic c=10f
XCW2 DN VSS cparasitic c=10f

.ends pfd
