* Hogge charge pump
* MOS junction areas and perimeters are left at 0 and computed by the kit model.

.subckt cp_hogge XP XN YP YN EN IBIAS VCTL VCC VDD VSS

* bias diode and tails (5 uA a unit)
* The tails run at four times the pump current, and the up mirror divides by four,
* which buys mirror bandwidth for the same matching.
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=12u l=24u m=20
XMTX TXD IBIAS VSS VSS sg13_lv_nmos w=12u l=24u m=8
XMTY TYD IBIAS VSS VSS sg13_lv_nmos w=12u l=24u m=4
XMTC CHAIN IBIAS VSS VSS sg13_lv_nmos w=12u l=24u m=1

* constant sink unit
* The sink is 0.33% narrower than a tail unit. This cancels the base current that the
* steering pairs lose and the small dynamic error of the pairs at lock.
XMSINK SINKD IBIAS VSS VSS sg13_lv_nmos w=11.96u l=24u m=1

* tail cascodes
* They are narrow to keep the emitter nodes light, because every coulomb stored there
* lands on one collector or the other.
XMCX TAILX CASX TXD VSS sg13_lv_nmos w=2u l=0.5u m=8
XMCY TAILY CASY TYD VSS sg13_lv_nmos w=2u l=0.5u m=4

* steering pairs, equal current density
XQXP SUM XP TAILX VSS npn13G2 Nx=2
XQXN DUMMY XN TAILX VSS npn13G2 Nx=2
XQYP DUMMY YP TAILY VSS npn13G2 Nx=1
XQYN SUM YN TAILY VSS npn13G2 Nx=1

* collector loads
* The thin-oxide PMOS sit in an n-well at VCC, and their drains never fall more than
* about 0.8 V below VCC, so the collectors stay near the base level and out of saturation.
XMDS SUM SUM VCC VCC sg13_lv_pmos w=1.2u l=3.7u m=8
XMDD DUMMY DUMMY VCC VCC sg13_lv_pmos w=1.2u l=3.7u m=16

* up source, a quarter of the summed collector current
* Sign: current flows into VCTL while XP > XN (2I) and out of it while YP > YN (I),
* so the net current is 2I*duty(X) - I*duty(Y). A wide X pulse (clock late) pumps
* VCTL up, which speeds the ring up.
XMOU UPD SUM VCC VCC sg13_lv_pmos w=1.2u l=3.7u m=2
XMCU VCTL CASP UPD VCC sg13_hv_pmos w=4u l=0.5u

* cascode bias chain
XMPB1 PB1 PB1 VCC VCC sg13_lv_pmos w=1.2u l=3.7u m=2
XMHB1 CASP CASP PB1 VCC sg13_hv_pmos w=4u l=0.5u
XMEN1 CASP EN CHAIN VSS sg13_hv_nmos w=2u l=0.5u

* regulated cascode amplifiers
* Each amplifier holds its tail or sink drain at its own Vgs, so the 8:4:1 ratio of
* X tail, Y tail and sink holds at any VCTL. The tail loops stay closed while EN is
* low, which keeps every emitter node from floating up towards its base.
XMTV PVD IBIAS VSS VSS sg13_lv_nmos w=12u l=24u m=1
XMPV PVD PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=2
XMPAN CASN PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=1
XMPAX CASX PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=1
XMPAY CASY PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=1
XMAN CASN SINKD VSS VSS sg13_lv_nmos w=4u l=1u
XMAX CASX TXD VSS VSS sg13_lv_nmos w=4u l=1u
XMAY CASY TYD VSS VSS sg13_lv_nmos w=4u l=1u

* constant sink of I
XMSC VCTL CASN SINKD VSS sg13_lv_nmos w=2u l=0.5u

* enable inverter and level shifter
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLN1 LA EN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMLN2 LB ENB VSS VSS sg13_hv_nmos w=2u l=0.45u
XMLP1 LA LB VCC VCC sg13_hv_pmos w=0.5u l=0.5u
XMLP2 LB LA VCC VCC sg13_hv_pmos w=0.5u l=0.5u

* off state
* Pulling both output cascode gates to their rails leaves VCTL floating while the
* tails keep running.
XMOFFP CASP LB VCC VCC sg13_hv_pmos w=1u l=0.45u
XMOFFN CASN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* estimated wire load
XCW1 VCTL VSS cparasitic c=20f

.ends cp_hogge
