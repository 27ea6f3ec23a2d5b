* CML divide-by-two

.subckt div_cml2 CKP CKN CK2IP CK2IN CK2QP CK2QN IBIAS VCC VSS

* capture the inverted slave output on CK high
XMASTER CK2IN CK2IP CKP CKN CK2QP CK2QN IBIAS VCC VSS cml_latch weight=6 follower=1

* pass the master output on CK low
XSLAVE CK2QP CK2QN CKN CKP CK2IP CK2IN IBIAS VCC VSS cml_latch weight=6 follower=1

* bias both latches from one diode (kit-computed junction areas, as/ad/ps/pd left at 0)
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1

* add estimated wire load
XCIP CK2IP VSS cparasitic c=20f
XCIN CK2IN VSS cparasitic c=20f
XCQP CK2QP VSS cparasitic c=20f
XCQN CK2QN VSS cparasitic c=20f
.ends div_cml2
