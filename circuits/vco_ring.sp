* Switched-load ring oscillator

* Delay cell. Both pairs share the loads, so the swing follows the sum of
* the two tail currents and only their split moves the delay.
.subckt vco_ring_cell INP INN OUTP OUTN SIGG CCG BANDG2 BANDG1 BANDG0 VCC VSS

* signal pair
XQ1 OUTN INP ES VSS npn13G2 Nx=1
XQ2 OUTP INN ES VSS npn13G2 Nx=1

* cross-coupled pair
XQ3 OUTN OUTP EC VSS npn13G2 Nx=1
XQ4 OUTP OUTN EC VSS npn13G2 Nx=1

* tails, hv because the emitters sit near 1.55 V at ff_cold
XMS ES SIGG VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=4
XMC EC CCG VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=4

* Band loads. Each switch sits at the output node, so an unused load adds
* only the drain of an off switch.
XSP2 OUTP BANDG2 LP2 VCC sg13_lv_pmos w=24u l=0.13u ng=4
XRP2 VCC LP2 VSS rppd w=2u l=3.15u b=0
XSN2 OUTN BANDG2 LN2 VCC sg13_lv_pmos w=24u l=0.13u ng=4
XRN2 VCC LN2 VSS rppd w=2u l=3.15u b=0
XSP1 OUTP BANDG1 LP1 VCC sg13_lv_pmos w=10u l=0.13u ng=2
XRP1 VCC LP1 VSS rppd w=1u l=3.8u b=0
XSN1 OUTN BANDG1 LN1 VCC sg13_lv_pmos w=10u l=0.13u ng=2
XRN1 VCC LN1 VSS rppd w=1u l=3.8u b=0
XSP0 OUTP BANDG0 LP0 VCC sg13_lv_pmos w=5u l=0.13u ng=1
XRP0 VCC LP0 VSS rppd w=1u l=6.7u b=0
XSN0 OUTN BANDG0 LN0 VCC sg13_lv_pmos w=5u l=0.13u ng=1
XRN0 VCC LN0 VSS rppd w=1u l=6.7u b=0
.ends

.subckt vco_ring ISIG ICC IREF ITAIL BANDG2 BANDG1 BANDG0 VCCL CKP CKN VCC VSS

* ring, inverted by the crossed wires into the first cell
X1 CKN CKP S1P S1N SIGG CCG BANDG2 BANDG1 BANDG0 VCC VSS vco_ring_cell
X2 S1P S1N S2P S2N SIGG CCG BANDG2 BANDG1 BANDG0 VCC VSS vco_ring_cell
X3 S2P S2N S3P S3N SIGG CCG BANDG2 BANDG1 BANDG0 VCC VSS vco_ring_cell
X4 S3P S3N CKP CKN SIGG CCG BANDG2 BANDG1 BANDG0 VCC VSS vco_ring_cell

* tail mirror inputs, kit-computed junction areas (as/ad/ps/pd left at 0)
XMSD ISIG ISIG VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1
XMCD ICC ICC VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1

* filter the shared tail gates against ring current steps
XRSG ISIG SIGG VSS rppd w=1u l=2u b=0
XRCG ICC CCG VSS rppd w=1u l=2u b=0
XCSG SIGG VSS cap_cmim w=5u l=5u
XCCG CCG VSS cap_cmim w=5u l=5u

* swing reference, about 0.124 VCC below VCC
XRT1 VCC REF1 VSS rppd w=1u l=4u b=0
XRT2 REF1 SWREF VSS rppd w=1u l=4u b=0
XRB SWREF VSS VSS rppd w=1u l=60u b=0

* Replica load. Four cell loads in series with a quarter-width switch carry
* a quarter of one cell tail at the cell swing, in whichever band is on.
XQSP2 REP BANDG2 QL2 VCC sg13_lv_pmos w=6u l=0.13u ng=1
XQRP2 VCC QA2 VSS rppd w=2u l=3.15u b=0
XQRQ2 QA2 QB2 VSS rppd w=2u l=3.15u b=0
XQRR2 QB2 QC2 VSS rppd w=2u l=3.15u b=0
XQRS2 QC2 QL2 VSS rppd w=2u l=3.15u b=0
XQSP1 REP BANDG1 QL1 VCC sg13_lv_pmos w=2.5u l=0.13u ng=1
XQRP1 VCC QA1 VSS rppd w=1u l=3.8u b=0
XQRQ1 QA1 QB1 VSS rppd w=1u l=3.8u b=0
XQRR1 QB1 QC1 VSS rppd w=1u l=3.8u b=0
XQRS1 QC1 QL1 VSS rppd w=1u l=3.8u b=0
XQSP0 REP BANDG0 QL0 VCC sg13_lv_pmos w=1.25u l=0.13u ng=1
XQRP0 VCC QA0 VSS rppd w=1u l=6.7u b=0
XQRQ0 QA0 QB0 VSS rppd w=1u l=6.7u b=0
XQRR0 QB0 QC0 VSS rppd w=1u l=6.7u b=0
XQRS0 QC0 QL0 VSS rppd w=1u l=6.7u b=0

* level shift into the amplifier
XQFA VCC SWREF FA VSS npn13G2 Nx=1
XQFB VCC REP FB VSS npn13G2 Nx=1
XMFA FA IREF VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMFB FB IREF VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1

* replica amplifier
XMRD IREF IREF VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMRT OTAT IREF VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMA OUT FA OTAT VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMB MIR FB OTAT VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMPD MIR MIR VCC VCC sg13_hv_pmos w=10u l=1u ng=1 m=1
XMPO OUT MIR VCC VCC sg13_hv_pmos w=10u l=1u ng=1 m=1
XCOUT OUT VSS cap_cmim w=20u l=20u

* replica sink and its copy to the bias block
XMQ REP OUT DQ VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XRQ DQ VSS VSS rppd w=1u l=7.5u b=0
XMI ITAIL OUT DI VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XRI DI VSS VSS rppd w=1u l=7.5u b=0

.ends
