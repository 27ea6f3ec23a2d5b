* Duty-cycle corrector

.subckt dcc CKP CKN CORP CORN INT IBIAS VCC VSS
* A switching pair senses the clock: CKN's side sinks its tail from INT for the time CKN is
* above CKP, and a PMOS source returns half of that tail. INT therefore integrates the duty
* error at about 0.2 uA a point, and its level steers a pair that draws the correction from
* clk_buf's first stage. The settled duty depends on the ratio of the PMOS source to the sense
* tail, so the mirrors are large and in strong inversion.

* mirror the 100 uA bias in 20 uA units
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=20u ng=1 m=5
XMTS TS IBIAS VSS VSS sg13_hv_nmos w=20u l=20u ng=1 m=1
XMNP PD IBIAS VSS VSS sg13_hv_nmos w=20u l=20u ng=1 m=1
XMNR REF IBIAS VSS VSS sg13_hv_nmos w=20u l=20u ng=1 m=1
XMTC TC IBIAS VSS VSS sg13_hv_nmos w=20u l=20u ng=1 m=5

* return half the sense tail
XMPD PD PD VCC VCC sg13_hv_pmos w=160u l=10u ng=8 m=2
XMPS INT PD VCC VCC sg13_hv_pmos w=160u l=10u ng=8 m=1

* sense the clock
XQS1A VCC CKP TS VSS npn13G2 Nx=1
XQS1B VCC CKP TS VSS npn13G2 Nx=1
XQS2A INT CKN TS VSS npn13G2 Nx=1
XQS2B INT CKN TS VSS npn13G2 Nx=1

* integrate the error
XCI INT VSS cap_cmim w=35u l=35u

* steer the correction against a reference 0.33 V below VCC
XRR VCC REF VSS rppd w=0.5u l=32u b=0 m=1
XMC1 CORP INT TC VSS sg13_hv_nmos w=80u l=1u ng=8 m=2
XMC2 CORN REF TC VSS sg13_hv_nmos w=80u l=1u ng=8 m=2
.ends dcc
