* Loop filter
* MOS junction areas and perimeters are left at 0 and computed by the kit model.

.subckt loop_filter VCTL RST VDD VSS

* series branch, zero near 2 MHz
XR1 VCTL ZERO VSS rppd w=2u l=19u b=0
XC1A ZERO VSS cap_cmim w=73u l=73u
XC1B ZERO VSS cap_cmim w=73u l=73u
XC1C ZERO VSS cap_cmim w=73u l=73u
XC1D ZERO VSS cap_cmim w=73u l=73u

* ripple capacitor, C1/20
XC2 VCTL VSS cap_cmim w=32.5u l=32.5u

* reset switch
* A thick-oxide device is used because its off-state leakage at 105 C is far lower.
XMRST VCTL RST VSS VSS sg13_hv_nmos w=2u l=1u

* estimated wire load
XCW VCTL VSS cparasitic c=20f

.ends loop_filter
