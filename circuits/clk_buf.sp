* CML clock buffer

.subckt clk_buf CKINP CKINN CKOUTP CKOUTN CORP CORN IBIAS VCC VSS
* The stages carry 0.4, 0.8 and 1.6 mA at 0.25 V a side. Their loads are 2.3 kOhm rppd units in
* parallel, one unit per 100 uA of tail current, so the swing tracks the bias.

* buffer the ring with a light first stage
* About 330 ohm in each emitter lowers the first pair's transconductance, so the duty corrector
* needs about 12 uA a point of duty instead of 22 uA, and a full correction keeps the forward
* base-collector voltage of Q1 below 0.3 V.
XR1P VCC S1P VSS rppd w=0.5u l=4.25u b=0 m=4
XR1N VCC S1N VSS rppd w=0.5u l=4.25u b=0 m=4
XQ1P S1N CKINP E1P VSS npn13G2 Nx=1
XQ1N S1P CKINN E1N VSS npn13G2 Nx=1
XRE1P E1P E1 VSS rppd w=1u l=1u b=0
XRE1N E1N E1 VSS rppd w=1u l=1u b=0
XMT1 E1 IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=4

* take the duty correction from the first stage's outputs
XRCP S1P CORP VSS rppd w=2u l=0.5u b=0
XRCN S1N CORN VSS rppd w=2u l=0.5u b=0

* double the drive
XR2P VCC S2P VSS rppd w=0.5u l=4.25u b=0 m=8
XR2N VCC S2N VSS rppd w=0.5u l=4.25u b=0 m=8
XQ2P S2N S1P E2 VSS npn13G2 Nx=1
XQ2N S2P S1N E2 VSS npn13G2 Nx=1
XMT2 E2 IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=8

* drive the detector and divider clock inputs
XR3P VCC CKOUTP VSS rppd w=0.5u l=4.25u b=0 m=16
XR3N VCC CKOUTN VSS rppd w=0.5u l=4.25u b=0 m=16
XQ3P CKOUTN S2P E3 VSS npn13G2 Nx=1
XQ3N CKOUTP S2N E3 VSS npn13G2 Nx=1
XMT3 E3 IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=16

* mirror the hv tails from IBIAS (kit-computed junction areas, as/ad/ps/pd left at 0)
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1

* add estimated wire load
XC1P S1P VSS cparasitic c=3f
XC1N S1N VSS cparasitic c=3f
XC2P S2P VSS cparasitic c=5f
XC2N S2N VSS cparasitic c=5f
XC3P CKOUTP VSS cparasitic c=40f
XC3N CKOUTN VSS cparasitic c=40f
.ends clk_buf
