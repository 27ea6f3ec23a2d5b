* Half-rate linear phase detector

.subckt pd_hogge DP DN CKP CKN XP XN YP YN Q0P Q0N Q1P Q1N IBIAS VCC VSS

* Delay the data by about 3.5 ps with a series rppd into the latch inputs. A latch's
* clock-to-output delay exceeds its data-to-output delay by that much, which would otherwise
* put the lock point early in the eye.
XRDP DP DLP VSS rppd w=1u l=0.9u b=0
XRDN DN DLN VSS rppd w=1u l=0.9u b=0

* sample the data, L1 on CK high and L2 on CK low
XL1 DLP DLN CKP CKN L1P L1N IBIAS VCC VSS cml_latch follower=1
XL2 DLP DLN CKN CKP L2P L2N IBIAS VCC VSS cml_latch follower=1

* retime into the even (L3) and odd (L4) streams
XL3 L1P L1N CKN CKP Q0P Q0N IBIAS VCC VSS cml_latch follower=1
XL4 L2P L2N CKP CKN Q1P Q1N IBIAS VCC VSS cml_latch follower=1

* compare for the error and reference pulses
XXE L1P L1N L2P L2N XIP XIN IBIAS VCC VSS cml_xor follower=1
XXR Q0P Q0N Q1P Q1N YIP YIN IBIAS VCC VSS cml_xor follower=1

* Buffer X and Y with emitter followers. XP/XN and YP/YN sit one Vbe below the CML top level,
* which is the level the pump's npn steering pairs expect.
XQXP VCC XIP XP VSS npn13G2 Nx=1
XQXN VCC XIN XN VSS npn13G2 Nx=1
XQYP VCC YIP YP VSS npn13G2 Nx=1
XQYN VCC YIN YN VSS npn13G2 Nx=1

* sink 0.2 mA per follower below an 0.8 V rppd drop
XRXP XP SXP VSS rppd w=0.5u l=15.5u b=0 m=2
XRXN XN SXN VSS rppd w=0.5u l=15.5u b=0 m=2
XRYP YP SYP VSS rppd w=0.5u l=15.5u b=0 m=2
XRYN YN SYN VSS rppd w=0.5u l=15.5u b=0 m=2

* bias every cell from one diode (kit-computed junction areas, as/ad/ps/pd left at 0)
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMXP SXP IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=2
XMXN SXN IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYP SYP IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYN SYN IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=2

* add estimated wire load
XCL1P L1P VSS cparasitic c=8f
XCL1N L1N VSS cparasitic c=8f
XCL2P L2P VSS cparasitic c=8f
XCL2N L2N VSS cparasitic c=8f
XCQ0P Q0P VSS cparasitic c=15f
XCQ0N Q0N VSS cparasitic c=15f
XCQ1P Q1P VSS cparasitic c=15f
XCQ1N Q1N VSS cparasitic c=15f
XCXP XP VSS cparasitic c=20f
XCXN XN VSS cparasitic c=20f
XCYP YP VSS cparasitic c=20f
XCYN YN VSS cparasitic c=20f
.ends pd_hogge
