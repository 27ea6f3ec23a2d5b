* CML latch

.subckt cml_latch DP DN CKP CKN QP QN IBIAS VCC VSS weight=8 follower=2
* weight sets the tail current and follower the current of each clock follower, both in units
* of the IBIAS current. The loads are weight 2.3 kOhm rppd units in parallel, so the swing stays
* 0.25 V a side at any weight. The parent block holds the bias diode that IBIAS feeds, so every
* tail in the block mirrors one gate node.

* pull up with rppd units
XRP VCC QP VSS rppd w=0.5u l=4.25u b=0 m={weight}
XRN VCC QN VSS rppd w=0.5u l=4.25u b=0 m={weight}

* track the data
XQ1 QN DP TRACK VSS npn13G2 Nx=1
XQ2 QP DN TRACK VSS npn13G2 Nx=1

* hold the state
XQ3 QN QP HOLD VSS npn13G2 Nx=1
XQ4 QP QN HOLD VSS npn13G2 Nx=1

* steer the tail with the clock
XQ5 TRACK CKPL TAIL VSS npn13G2 Nx=1
XQ6 HOLD CKNL TAIL VSS npn13G2 Nx=1

* shift the clock down one Vbe
XQ7 VCC CKP CKPL VSS npn13G2 Nx=1
XQ8 VCC CKN CKNL VSS npn13G2 Nx=1

* The follower sinks are lv NMOS. An 0.8 V rppd drop above each sink keeps its drain at or
* below about 1.1 V at every corner, because the follower outputs sit near 1.5 V.
XRLP CKPL SINKP VSS rppd w=0.5u l=15.5u b=0 m={follower}
XRLN CKNL SINKN VSS rppd w=0.5u l=15.5u b=0 m={follower}

* mirror the tail and sinks from IBIAS (kit-computed junction areas, as/ad/ps/pd left at 0)
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m={weight}
XMP SINKP IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m={follower}
XMN SINKN IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m={follower}

* add estimated wire load
XCWP QP VSS cparasitic c=3f
XCWN QN VSS cparasitic c=3f
.ends cml_latch
