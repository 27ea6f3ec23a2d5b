* Ring oscillator bias

.subckt vco_bias VCTL BAND2 BAND1 BAND0 ISIG ICC IREF ITAIL VCC VDD VSS IBIAS VREF

* BAND2..0 and VDD are not used here. The replica in vco_ring scales ITAIL
* with the band, and the split below scales with it.

* bias input, kit-computed junction areas (as/ad/ps/pd left at 0)
XMBD IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMBR PREF IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1

* reference current for the ring replica amplifier
XMPR PREF PREF VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=2
XMPI IREF PREF VCC VCC sg13_hv_pmos w=4u l=1u ng=1 m=1

* filter the 0.6 V reference from bias_gen
* About 27 kOhm and 2.4 pF put the corner near 2.5 MHz, below the loop's bandwidth.
XRVF VREF VREFF VSS rppd w=1u l=100u b=0
XCVF VREFF VSS cap_cmim w=40u l=40u

* Tail current from the ring replica, split in twentieths: 11 always to the
* signal pairs and nine steered between them and the cross-coupled pairs.
* The cross-coupled pairs never get more than 9/11 of the signal pairs'
* current, so the ring can't latch at any VCTL.
XMTD ITAIL ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=20
XMTS ISIG ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=11
XMTP STEER ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=9

* Keep about 1% on the cross-coupled pairs, so their emitters never float
* when the pair is fully steered (VCTL near VDD).
XMTB ICC ITAIL VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1

* Steering pair. Each PMOS has its well tied to its source, which removes
* the body effect so the pair is fully steered just outside 0.35 to 0.85 V.
XRSC STEER SC VSS rppd w=1u l=1u b=0
XRSR STEER SR VSS rppd w=1u l=1u b=0
XMSC ICC VCTL SC SC sg13_hv_pmos w=40u l=0.5u ng=1 m=1
XMSR ISIG VREFF SR SR sg13_hv_pmos w=40u l=0.5u ng=1 m=1

* estimated wire load, bias lines into the ring
XCWS ISIG VSS cparasitic c=20f
XCWC ICC VSS cparasitic c=20f
XCWR IREF VSS cparasitic c=20f
XCWT ITAIL VSS cparasitic c=20f
.ends
