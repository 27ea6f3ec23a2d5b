* bierate lane, pads to 20-bit word

* Supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* Control levels from the logic, through its output resistance
Vrate1 rate1_drive 0 {rate1*vdd}
Rrate1 rate1_drive rate1 1k
Vrate0 rate0_drive 0 {rate0*vdd}
Rrate0 rate0_drive rate0 1k
Vband2 band2_drive 0 {band2*vdd}
Rband2 band2_drive band2 1k
Vband1 band1_drive 0 {band1*vdd}
Rband1 band1_drive band1 1k
Vband0 band0_drive 0 {band0*vdd}
Rband0 band0_drive band0 1k
Vicp2 icp2_drive 0 {icp2*vdd}
Ricp2 icp2_drive icp2 1k
Vicp1 icp1_drive 0 {icp1*vdd}
Ricp1 icp1_drive icp1 1k
Vicp0 icp0_drive 0 {icp0*vdd}
Ricp0 icp0_drive icp0 1k
Vpden pd_en_drive 0 {pd_en*vdd}
Rpden pd_en_drive pd_en 1k
Vpfden pfd_en_drive 0 0
Rpfden pfd_en_drive pfd_en 1k
Vfrst filter_rst_drive 0 0
Rfrst filter_rst_drive filter_rst 1k

* Bench reference clock, 135 MHz
Vref refclk_drive 0 pulse(0 {vdd} 1n 100p 100p 3.604n 7.407n)
Rref refclk_drive refclk 50

* Channel and pads
Xchannel txp txn padp padn channel
Xpad padp padn inp inn vterm vcc 0 rx_pad

* Bias
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen

* Equaliser
Xctle1 inp inn eq1p eq1n ib0 vcc vdd 0 ctle
Xctle2 eq1p eq1n dp dn ib1 vcc vdd 0 ctle

* Detector and phase pump
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge
Xcp xp xn yp yn pd_en icp2 icp1 icp0 ib3 vctl vcc vdd 0 cp_hogge

* Frequency loop, held off
Xpfd refclk divclk pfd_en pfd_up pfd_dn vdd 0 pfd
Xcpf pfd_up pfd_dn pfd_en ib4 vctl vdd 0 cp_pfd

* Filter and ring
Xfilter vctl filter_rst vdd 0 loop_filter
Xvcobias vctl band2 band1 band0 isig icc iref itail vcc vdd 0 ib5 vref vco_bias
Xbanddrv band2 band1 band0 bandg2 bandg1 bandg0 vdd vcc vccl 0 band_drv
Xvco isig icc iref itail bandg2 bandg1 bandg0 vccl ringp ringn vcc 0 vco_ring

* Ring start
* A 40 ps bench pulse into one ring output starts the ring the same way in every run. Holding ring
* nodes by .ic is not used, because ngspice then fails to find the operating point.
Ikick ringp 0 pulse(0 300u 0 10p 10p 40p 1)

* Clock path
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf
Xdcc ckp ckn corp corn dccint ib15 vcc 0 dcc
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib7 vcc 0 div_cml2

* Demultiplexers
* Q0 and CK2I both change after the falling CK edge, and Q1 and CK2Q after the rising one, so
* each stream is sampled by the other divider phase, in the middle of its bit.
Xdemuxeven q0p q0n ck2qp ck2qn eap ean ebp ebn ib8 vcc 0 demux_cml
Xdemuxodd q1p q1n ck2ip ck2in oap oan obp obn ib9 vcc 0 demux_cml

* Clock crossing to CMOS
* The inputs are crossed, so CMOS CK2 rises on the falling CK2Q edge, a UI after the odd
* streams change and two before the even streams change again.
Xc2cclock ck2qn ck2qp ck2 ib10 vcc vdd 0 cml2cmos

* Word clocks
Xdivcmos ck2 rate1 rate0 wclk rclk divclk vdd 0 div_cmos

* Logic inputs, estimated pin and wire load of the clocks
XCLwclk wclk 0 cparasitic c=20f
XCLrclk rclk 0 cparasitic c=10f
XCLdivclk divclk 0 cparasitic c=5f
