* Bias generator

.subckt bias_gen IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VTERM VCCL VDD VCC VSS VREF
* MOS junction areas and perimeters are computed by the kit model (as, ad, ps, pd left at 0).
* VDD is not used.

* make the PTAT current
* Q2 is eight times Q1, so about 20 uA flows at 54 mV across R2.
XMPA PG PG VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPB VB1 PG VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=1
XQ1 VB1 VB1 VSS VSS npn13G2 Nx=1
XQ2 PG VB1 E2 VSS npn13G2 Nx=8
XR2 E2 VSS VSS rppd w=1u l=10u b=0

* add Vbe to the PTAT drop
* R3 over R2 is set for the flattest VBG from -40 C to 105 C (about 1.04 V).
XMPC VBG PG VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=1
XR3 VBG VQ5 VSS rppd w=1u l=53u b=0
XQ5 VQ5 VQ5 VSS VSS npn13G2 Nx=1

* start the core
* KS stays high until VBG rises, and MNS pulls the mirror gates down meanwhile.
XMPK KS VSS VCC VCC sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XMNK KS VBG VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMNS PG KS VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1

* bias the amplifier
XMPD NT PG VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=1
XMNT NT NT VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMNT2 TAIL NT VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1

* force VBG across R4
* CC splits the poles of the amplifier and MPO.
XMN1 OG VBG TAIL VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XMN2 OD VFB TAIL VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XMP1 OD OD VCC VCC sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP2 OG OD VCC VCC sg13_hv_pmos w=4u l=2u ng=1 m=1
XCC OG VFB cap_cmim w=25u l=25u
XMPO VFB OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
* 10.3 kOhm sets 100 uA at tt, and every I R drop on rppd follows VBG.
XR4 VFB VSS VSS rppd w=1u l=40u b=0

* mirror the outputs
* Wide fingers keep the overdrive low, so an output holds its current up to VCC - 0.5 V.
XMO0 IB0 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO1 IB1 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO2 IB2 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO3 IB3 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO4 IB4 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO5 IB5 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO6 IB6 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO7 IB7 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO8 IB8 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO9 IB9 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO10 IB10 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO11 IB11 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO12 IB12 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO13 IB13 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO14 IB14 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMO15 IB15 OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1

* sink the replica currents
* The wide sinks stay saturated with GL near 0.3 V at ss_cold.
XMOR NR OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XMNR NR NR VSS VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
XMNT1 GT NR VSS VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
XMNL1 GL NR VSS VSS sg13_hv_nmos w=40u l=1u ng=4 m=1

* drive VTERM
* XT is VCC less 100 uA on 5.3 kOhm. MPT2 copies it through a matched gate-source drop and sinks
* whatever RT2 brings beyond the load, so VTERM can source the first CTLE stage's base current.
XRT1 VCC XT VSS rppd w=1u l=20.2u b=0
XMPT1 GT GT XT XT sg13_hv_pmos w=40u l=0.5u ng=4 m=1
XRT2 VCC VTERM VSS rppd w=1u l=20.2u b=0
XMPT2 VSS GT VTERM VTERM sg13_hv_pmos w=40u l=0.5u ng=4 m=1
XCT1 VTERM VSS cap_cmim w=50u l=50u
XCT2 VTERM VSS cap_cmim w=50u l=50u
XCT3 VTERM VSS cap_cmim w=50u l=50u
XCT4 VTERM VSS cap_cmim w=50u l=50u

* drive VCCL
* The same replica on 12.7 kOhm. MPL2 also sinks the level shifter's current, about 50 uA.
XRL1 VCC XL VSS rppd w=1u l=49u b=0
XMPL1 GL GL XL XL sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XRL2 VCC VCCL VSS rppd w=1u l=49u b=0
XMPL2 VSS GL VCCL VCCL sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XCL VCCL VSS cap_cmim w=50u l=50u

* make VREF
* One more output on a rppd of about 0.58 R4 gives 0.6 V that follows VBG and
* neither supply. vco_bias filters it at its own end.
XMOV VREF OG VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
XRV VREF VSS VSS rppd w=1u l=23u b=0

* estimated wire load, bias lines across the lane
XCWIB0 IB0 VSS cparasitic c=50f
XCWIB1 IB1 VSS cparasitic c=50f
XCWIB2 IB2 VSS cparasitic c=50f
XCWIB3 IB3 VSS cparasitic c=50f
XCWIB4 IB4 VSS cparasitic c=50f
XCWIB5 IB5 VSS cparasitic c=50f
XCWIB6 IB6 VSS cparasitic c=50f
XCWIB7 IB7 VSS cparasitic c=50f
XCWIB8 IB8 VSS cparasitic c=50f
XCWIB9 IB9 VSS cparasitic c=50f
XCWIB10 IB10 VSS cparasitic c=50f
XCWIB11 IB11 VSS cparasitic c=50f
XCWIB12 IB12 VSS cparasitic c=50f
XCWIB13 IB13 VSS cparasitic c=50f
XCWIB14 IB14 VSS cparasitic c=50f
XCWIB15 IB15 VSS cparasitic c=50f
XCWVT VTERM VSS cparasitic c=30f
XCWVL VCCL VSS cparasitic c=50f
XCWVR VREF VSS cparasitic c=50f
.ends
