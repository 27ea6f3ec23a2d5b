* Band switch gate driver

* One bit. The shifted node and the output stage live between VCC and VCCL,
* so no lv device sees more than VCC - VCCL. The hv PMOS in the pull-down
* has its gate one threshold below VCCL, which stops the node near VCCL at
* every corner. There is no latch, so the operating point is unique.
.subckt band_drv_bit BAND BANDG CLAMP VDD VCC VCCL VSS

* input inverter, kit-computed junction areas (as/ad/ps/pd left at 0)
XMIP BANDB BAND VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN BANDB BAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* shifted node, weak pull-up against a clamped pull-down
XMPU SHIFT VCCL VCC VCC sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XMCL PULL CLAMP SHIFT VCC sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMPD PULL BANDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* output stage, VCCL (switch on) while BAND is high
XMOP BANDG SHIFT VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMON BANDG SHIFT VCCL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends

.subckt band_drv BAND2 BAND1 BAND0 BANDG2 BANDG1 BANDG0 VDD VCC VCCL VSS

* clamp gate, one hv PMOS threshold below VCCL
XMGD CLAMP CLAMP VCCL VCC sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMGS CLAMP VDD VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 m=1

* bits
X2 BAND2 BANDG2 CLAMP VDD VCC VCCL VSS band_drv_bit
X1 BAND1 BANDG1 CLAMP VDD VCC VCCL VSS band_drv_bit
X0 BAND0 BANDG0 CLAMP VDD VCC VCCL VSS band_drv_bit

* estimated wire load, gate lines along the ring
XCW2 BANDG2 VSS cparasitic c=30f
XCW1 BANDG1 VSS cparasitic c=30f
XCW0 BANDG0 VSS cparasitic c=30f
.ends
