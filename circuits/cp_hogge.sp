* Hogge charge pump
* MOS junction areas and perimeters are left at 0 and computed by the kit model.

.subckt cp_hogge XP XN YP YN EN ICP2 ICP1 ICP0 IBIAS VCTL VCC VDD VSS

* Reference that rises with temperature, about as T^0.8, to make up for the ring's
* gain falling when hot. Q2 (16 times Q1's area at an eighth of IBIAS) puts the Vbe
* difference across RPT for 12.5 uA at 27 C, so I R on the filter's rppd stays free
* of the sheet resistance.
XQP1 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQP2A PTC IBIAS PTE VSS npn13G2 Nx=8
XQP2B PTC IBIAS PTE VSS npn13G2 Nx=8
XRPT PTE VSS VSS rppd w=1u l=39u b=0
XMPT1 PTC PTC VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPT2 IREF PTC VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=4

* reference diode for the code, 50 uA at 27 C
XMR IREF IREF VSS VSS sg13_lv_nmos w=4u l=4u m=8

* code segments, 6.25 uA each at 27 C
* The reference into the pump core is (3 + code) segments, so the pump current is
* I = 0.3125 uA x (3 + code) at 27 C. Every tail, the sink and the cascode bias
* follow that one reference, which keeps the 16:8:1 ratio by geometry.
XMSF DACF IREF VSS VSS sg13_lv_nmos w=4u l=4u m=3
XMS0 DAC0 IREF VSS VSS sg13_lv_nmos w=4u l=4u m=1
XMS1 DAC1 IREF VSS VSS sg13_lv_nmos w=4u l=4u m=2
XMS2 DAC2 IREF VSS VSS sg13_lv_nmos w=4u l=4u m=4
XMWF DACO VDD DACF VSS sg13_lv_nmos w=2u l=0.13u m=3
XMW0 DACO ICP0 DAC0 VSS sg13_lv_nmos w=2u l=0.13u m=1
XMW1 DACO ICP1 DAC1 VSS sg13_lv_nmos w=2u l=0.13u m=2
XMW2 DACO ICP2 DAC2 VSS sg13_lv_nmos w=2u l=0.13u m=4

* turn the code current round into the pump core
XMPR DACO DACO VDD VDD sg13_lv_pmos w=8u l=2u m=8
XMPO NB DACO VDD VDD sg13_lv_pmos w=8u l=2u m=8

* bias diode and tails
* The tails run at sixteen times the pump current, and the up mirror divides by sixteen.
* A charge that the steering pairs move at an edge reaches VCTL divided by sixteen, and
* it does not scale with I, so at code 1 a smaller ratio let the detector's mismatch
* through as an offset of up to 10 ps.
XMB NB NB VSS VSS sg13_lv_nmos w=12u l=24u m=20
XMTX TXD NB VSS VSS sg13_lv_nmos w=12u l=24u m=32
XMTY TYD NB VSS VSS sg13_lv_nmos w=12u l=24u m=16
XMTC CHAIN NB VSS VSS sg13_lv_nmos w=12u l=24u m=1
XMTF FOLB NB VSS VSS sg13_lv_nmos w=12u l=24u m=1

* constant sink unit
* The sink is 0.33% narrower than a tail unit. This cancels the base current that the
* steering pairs lose and the small dynamic error of the pairs at lock.
XMSINK SINKD NB VSS VSS sg13_lv_nmos w=11.96u l=24u m=1

* tail cascodes
* One 2 um finger for each 8I keeps the emitter nodes light, because every coulomb stored
* there lands on one collector or the other.
XMCX TAILX CASX TXD VSS sg13_lv_nmos w=2u l=0.5u m=4
XMCY TAILY CASY TYD VSS sg13_lv_nmos w=2u l=0.5u m=2

* steering pairs
* The smallest devices switch fastest at these currents, and their junction charge is what
* an uneven X or Y edge moves between the collectors.
XQXP SUM XP TAILX VSS npn13G2 Nx=1
XQXN DUMMY XN TAILX VSS npn13G2 Nx=1
XQYP DUMMY YP TAILY VSS npn13G2 Nx=1
XQYN SUM YN TAILY VSS npn13G2 Nx=1

* collector loads
* The thin-oxide PMOS sit in an n-well at VCC, and their drains never fall more than
* about 1 V below VCC, so the collectors stay near the base level and out of saturation.
* The collector diode and the up source are drawn as separate devices, because
* each device's width error is its own and averages only across devices.
* The gate area on SUM over the summed current sets the pump's own pole. L = 1.85 um,
* half of the former 3.7 um, brings it from about 4 ns to 1.6 ns at code 3 and ss_hot. The
* width stays at 0.6 um, because the width error of each device does not shrink with its
* length. Thirty-two devices carry the 16I that SUM averages at lock.
XMDS1 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS2 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS3 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS4 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS5 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS6 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS7 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS8 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS9 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS10 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS11 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS12 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS13 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS14 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS15 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMDS16 SUM SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
* the dummy load keeps SUM's Vsg, so both pairs see one collector voltage
XMDD DUMMY DUMMY VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=64

* up source, a sixteenth of the summed collector current
* Sign: current flows into VCTL while XP > XN (2I) and out of it while YP > YN (I),
* so the net current is 2I*duty(X) - I*duty(Y). A wide X pulse (clock late) pumps
* VCTL up, which speeds the ring up.
XMOU1 UPD SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=1
XMOU2 UPD SUM VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=1
XMCU UPO CASP UPD VCC sg13_hv_pmos w=4u l=0.5u

* cascode bias chain, always on
* PB1 copies the up source's Vsg at I, so it follows the up source's length
XMPB1 PB1 PB1 VCC VCC sg13_lv_pmos w=0.6u l=1.85u m=2
XMHB1 CASP CASP PB1 VCC sg13_hv_pmos w=4u l=0.5u
XMCC CASP VDD CHAIN VSS sg13_hv_nmos w=2u l=0.5u

* regulated cascode amplifiers
* Each amplifier holds its tail or sink drain at its own Vgs, so the 16:8:1 ratio of
* X tail, Y tail and sink holds at any VCTL.
XMTV PVD NB VSS VSS sg13_lv_nmos w=12u l=24u m=1
XMPV PVD PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=2
XMPAN CASN PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=1
XMPAX CASX PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=1
XMPAY CASY PVD VDD VDD sg13_lv_pmos w=1.2u l=3.7u m=1
XMAN CASN SINKD VSS VSS sg13_lv_nmos w=4u l=1u
XMAX CASX TXD VSS VSS sg13_lv_nmos w=4u l=1u
XMAY CASY TYD VSS VSS sg13_lv_nmos w=4u l=1u

* constant sink of I
XMSC SNO CASN SINKD VSS sg13_lv_nmos w=2u l=0.5u

* buffer EN
XMIP1 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP2 ENI ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN2 ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output steering
* EN only chooses where the up and sink currents go. With EN low they flow into
* PARK, which the follower holds at VCTL, so every source, cascode and bias keeps its
* operating point and VCTL sees only the off switches.
XMUV VCTL ENB UPO VDD sg13_lv_pmos w=1u l=0.13u
XMUP PARK ENI UPO VDD sg13_lv_pmos w=1u l=0.13u
XMSV VCTL ENI SNO VSS sg13_lv_nmos w=1u l=0.13u
XMSP PARK ENB SNO VSS sg13_lv_nmos w=1u l=0.13u

* follower that holds PARK at VCTL
* Thick-oxide PMOS inputs on VCC take VCTL from 0 to 0.9 V, and the 6I tail covers
* the parked current, which lies between -I and 2I.
XMFD FOLG FOLG VCC VCC sg13_hv_pmos w=2u l=1u m=1
XMFB FOLG VDD FOLB VSS sg13_hv_nmos w=2u l=0.5u
XMFT FTAIL FOLG VCC VCC sg13_hv_pmos w=2u l=1u m=6
XMF1 FMIR VCTL FTAIL FTAIL sg13_hv_pmos w=4u l=0.5u
XMF2 PARK PARK FTAIL FTAIL sg13_hv_pmos w=4u l=0.5u
XMFM1 FMIR FMIR VSS VSS sg13_lv_nmos w=2u l=1u
XMFM2 PARK FMIR VSS VSS sg13_lv_nmos w=2u l=1u
* The output node is made the dominant pole.
XCPARK PARK VSS cap_cmim w=10u l=10u

* estimated wire load
XCW1 VCTL VSS cparasitic c=20f

.ends cp_hogge
