* CML 1:2 demultiplexer

.subckt demux_cml DP DN CK2P CK2N QAP QAN QBP QBN IBIAS VCC VSS

* sample on the CK2 rising edge (master-slave)
XA1 DP DN CK2N CK2P A1P A1N IBIAS VCC VSS cml_latch weight=2 follower=1
XA2 A1P A1N CK2P CK2N QAP QAN IBIAS VCC VSS cml_latch weight=2 follower=1

* Sample on the falling edge, then delay by half a CK2 period so that QB changes on the rising
* edge together with QA.
XB1 DP DN CK2P CK2N B1P B1N IBIAS VCC VSS cml_latch weight=2 follower=1
XB2 B1P B1N CK2N CK2P B2P B2N IBIAS VCC VSS cml_latch weight=2 follower=1
XB3 B2P B2N CK2P CK2N QBP QBN IBIAS VCC VSS cml_latch weight=2 follower=1

* bias every latch from one diode (kit-computed junction areas, as/ad/ps/pd left at 0)
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1

* add estimated wire load
XCAP QAP VSS cparasitic c=10f
XCAN QAN VSS cparasitic c=10f
XCBP QBP VSS cparasitic c=10f
XCBN QBN VSS cparasitic c=10f
.ends demux_cml
