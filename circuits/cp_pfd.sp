* Frequency loop charge pump
* MOS junction areas and perimeters are left at 0 and computed by the kit model.

.subckt cp_pfd UP DN EN IBIAS VCTL VDD VSS

* bias diode and mirrors
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u
XMNP PBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u
XMPB PBIAS PBIAS VDD VDD sg13_lv_pmos w=40u l=1u

* current sources
XMSRC SRCD PBIAS VDD VDD sg13_lv_pmos w=40u l=1u
XMSNK SNKD IBIAS VSS VSS sg13_lv_nmos w=10u l=1u

* gate pump controls with EN
XMA1 UPB UP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA2 UPB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA3 UPB UP NA VSS sg13_lv_nmos w=1u l=0.13u
XMA4 NA EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD1 DNB DN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD2 DNB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD3 DNB DN ND VSS sg13_lv_nmos w=1u l=0.13u
XMD4 ND EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD5 DNG DNB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD6 DNG DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output switches
XMSWP VCTL UPB SRCD VDD sg13_lv_pmos w=10u l=0.13u
XMSWN VCTL DNG SNKD VSS sg13_lv_nmos w=4u l=0.13u

* estimated wire load
XCW1 VCTL VSS cparasitic c=20f

.ends cp_pfd
