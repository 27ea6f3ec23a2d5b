* CML exclusive-or

.subckt cml_xor AP AN BP BN YP YN IBIAS VCC VSS weight=8 follower=2
* weight and follower work as in cml_latch.

* pull up with rppd units
XRP VCC YP VSS rppd w=0.5u l=4.25u b=0 m={weight}
XRN VCC YN VSS rppd w=0.5u l=4.25u b=0 m={weight}

* invert A while B is high
XQ1 YP AP EHIGH VSS npn13G2 Nx=1
XQ2 YN AN EHIGH VSS npn13G2 Nx=1

* pass A while B is low
XQ3 YN AP ELOW VSS npn13G2 Nx=1
XQ4 YP AN ELOW VSS npn13G2 Nx=1

* steer the tail with B
XQ5 EHIGH BPL TAIL VSS npn13G2 Nx=1
XQ6 ELOW BNL TAIL VSS npn13G2 Nx=1

* shift B down one Vbe
XQ7 VCC BP BPL VSS npn13G2 Nx=1
XQ8 VCC BN BNL VSS npn13G2 Nx=1

* The follower sinks are lv NMOS. An 0.8 V rppd drop above each sink keeps its drain at or
* below about 1.1 V at every corner, because the follower outputs sit near 1.5 V.
XRLP BPL SINKP VSS rppd w=0.5u l=15.5u b=0 m={follower}
XRLN BNL SINKN VSS rppd w=0.5u l=15.5u b=0 m={follower}

* mirror the tail and sinks from IBIAS (kit-computed junction areas, as/ad/ps/pd left at 0)
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m={weight}
XMP SINKP IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m={follower}
XMN SINKN IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m={follower}

* add estimated wire load
XCWP YP VSS cparasitic c=3f
XCWN YN VSS cparasitic c=3f
.ends cml_xor
