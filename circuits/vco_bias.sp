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

* Tail current from the ring replica, in twentieths: 11 to the signal pairs and
* 13 steered. Four are taken off the VCTL side before the cross-coupled pairs, so
* a slow corner's preset falls where the steering is steepest and a fast corner's
* where it flattens, which evens out the ring's gain at the preset.
XMTD ITAIL ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=20
XMTS ISIG ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=11
XMTP STEER ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=13

* Keep about 1% on the cross-coupled pairs, so their emitters never float
* when the pair is fully steered (VCTL near VDD).
XMTB ICC ITAIL VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1

* Steering pair. Each PMOS has its well tied to its source, which removes
* the body effect.
XRSC STEER SC VSS rppd w=1u l=1u b=0
XRSR STEER SR VSS rppd w=1u l=1u b=0
XMSC CX VCTL SC SC sg13_hv_pmos w=40u l=0.5u ng=1 m=1
XMSR ISIG VREFF SR SR sg13_hv_pmos w=40u l=0.5u ng=1 m=1

* subtract four twentieths from the VCTL side
* The cross-coupled pairs then get at most 0.88 of the signal pairs' current, so the
* ring can't latch. Long devices hold each mirror within about 2% at its unequal drain
* voltages, and the wide NMOS keep the VCTL side saturated down to VCTL = 0.35 V.
XMXD CX CX VSS VSS sg13_hv_nmos w=40u l=4u ng=1 m=4
XMXM CZ CX VSS VSS sg13_hv_nmos w=40u l=4u ng=1 m=4
XMXK CZ ITAIL VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=4
XMZD CZ CZ VCC VCC sg13_hv_pmos w=4u l=4u ng=1 m=9
XMZO ICC CZ VCC VCC sg13_hv_pmos w=4u l=4u ng=1 m=9

* Lift the reference by about 0.1 V with a V/R current through the filter and
* bias_gen's own rppd, so both band edges keep their margins.
XMVS VREFF PREF VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1

* estimated wire load, bias lines into the ring
XCWS ISIG VSS cparasitic c=20f
XCWC ICC VSS cparasitic c=20f
XCWR IREF VSS cparasitic c=20f
XCWT ITAIL VSS cparasitic c=20f
.ends
