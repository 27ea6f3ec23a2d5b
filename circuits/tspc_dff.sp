* TSPC flip-flop

* Positive-edge true single-phase clocked flip-flop on 1.2 V lv devices. The
* internal nodes are dynamic, so the clock must keep running once data matter.
* Junction areas and perimeters are left at 0 for the kit model to compute.
.subckt tspc_dff D CK Q VDD VSS

* sample D while the clock is low
XMP1 n1 D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP2 x CK n1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* evaluate on the rising edge
XMP4 y CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN5 y x n2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN6 n2 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Keep the output stage weaker than the evaluate stage to limit the dip on qb
* while y is still falling after the edge.
XMP7 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN8 qb CK n3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN9 n3 y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output inverter
XMP10 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN10 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire load inside the register
XCWQ Q VSS cparasitic c=1f
.ends tspc_dff
