* CML to CMOS converter

* Junction areas and perimeters are left at 0 for the kit model to compute.
.subckt cml2cmos INP INN OUT IBIAS VCC VDD VSS

* bias reference
XMR0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1

* emitter followers
XQ1 VCC INP ep VSS npn13G2 Nx=1
XQ2 VCC INN en VSS npn13G2 Nx=1

* level shift with speed-up capacitors
XR1 ep sp VSS rppd w=1u l=22u b=0
XR2 en sn VSS rppd w=1u l=22u b=0
XC1 ep sp cap_cmim w=6u l=6u
XC2 en sn cap_cmim w=6u l=6u
XMS1 sp shift VSS VSS sg13_lv_nmos w=2u l=1.5u ng=4
XMS2 sn shift VSS VSS sg13_lv_nmos w=2u l=1.5u ng=4

* Set the shift current with a half-scale replica of one side, based at the
* input common mode and ending in a diode, so the pair's inputs sit at an
* NMOS gate-source voltage at every corner whatever VCC and Vbe do. The
* replica resistor is two copies of the shift resistor, and every sink
* finger is 0.5 um wide like the diode's, so the ratio holds exactly.
XRM1 INP cm VSS rppd w=0.5u l=40u b=0
XRM2 INN cm VSS rppd w=0.5u l=40u b=0
XQ5 VCC cm er VSS npn13G2 Nx=1
XR5 er r51 VSS rppd w=1u l=22u b=0
XR6 r51 shift VSS rppd w=1u l=22u b=0
XMS5 shift shift VSS VSS sg13_lv_nmos w=1u l=1.5u ng=2
XCF shift VSS cap_cmim w=3u l=3u

* Use two mirror-loaded pairs of opposite sense and tie their inverters
* with a weak cross-coupled pair. Each single pair delays one edge by its
* mirror, and the tie averages the two, so the duty cycle holds over corners.
XMT1 tail1 IBIAS VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
XMN1 da sp tail1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMN2 o1 sn tail1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMP1 da da VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP2 o1 da VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMT2 tail2 IBIAS VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1
XMN3 db sn tail2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMN4 o1b sp tail2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMP3 db db VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP4 o1b db VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* first inverters and tie
XMP5 o2 o1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XMN5 o2 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7 o2b o1b VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XMN7 o2b o1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP8 o2 o2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN8 o2 o2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP9 o2b o2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN9 o2b o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output driver
XMP6 OUT o2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN6 OUT o2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* estimated wire load
XCW1 OUT VSS cparasitic c=10f
.ends cml2cmos
