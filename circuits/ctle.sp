* CTLE stage

.subckt ctle INP INN OUTP OUTN IBIAS VCC VDD VSS
* MOS junction areas and perimeters are computed by the kit model (as, ad, ps, pd left at 0).
* VDD is not used by this stage.

* load the collectors
* 67 ohm carries 1.8 mA a side at tt. A fully switched side takes both tails and drops 0.24 V.
XRLP VCC OUTN VSS rppd w=8.8u l=2u b=0
XRLN VCC OUTP VSS rppd w=8.8u l=2u b=0

* amplify
* Nx=8 keeps the emitter and base series resistance from eating the gain at 1.8 mA.
XQP OUTN INP EP VSS npn13G2 Nx=8
XQN OUTP INN EN VSS npn13G2 Nx=8

* degenerate the emitters
* 63 ohm and 3.5 pF between the emitters put the zero near 0.7 GHz and give about 7 dB at 2.7 GHz.
XRE EP EN VSS rppd w=4u l=0.7u b=0
XCE EP EN cap_cmim w=48u l=48u

* mirror the tails
* Narrow sink fingers keep the emitter capacitance to ground low. That capacitance drives the
* collectors past full switch on fast edges and raises the next stage's forward Vbc.
XMB IBIAS IBIAS VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
XMP EP IBIAS VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=18
XMN EN IBIAS VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=18

* estimated wire load
XCWP OUTP VSS cparasitic c=10f
XCWN OUTN VSS cparasitic c=10f
.ends
