* deserializer front end, from ring and equaliser stand-ins to the CMOS crossings

* bias currents that bias_gen would push
IBCTLE vcc ib_ctle 100u
IBCK vcc ib_ck 100u
IBPD vcc ib_pd 100u
IBCP vcc ib_cp 100u
IBDIV vcc ib_div 100u
IBEVEN vcc ib_even 100u
IBODD vcc ib_odd 100u
IBC2CK vcc ib_c2ck 100u
IBC2C0 vcc ib_c2c0 100u
IBC2C1 vcc ib_c2c1 100u
IBC2C2 vcc ib_c2c2 100u
IBC2C3 vcc ib_c2c3 100u

* Stand in for the ring at 2.7 GHz. A ring run with the lane's clock loads gives a sine of 5.3%
* of VCC a side (4.7% at ss_hot) around VCC less 6%, 76 to 79 ps from 20 to 80%, behind its
* 513 ohm load and about 100 ohm of band switch.
VRINGP ringp_src 0 sin({0.94*vcc} {0.052*vcc} 2.7e9 0 0 0)
VRINGN ringn_src 0 sin({0.94*vcc} {0.052*vcc} 2.7e9 0 0 180)
RRINGP ringp_src ringp 610
RRINGN ringn_src ringn 610

* Stand in for the first equaliser stage: PRBS7 from the all-ones seed at 5.4 Gb/s, 0.2 V a
* side below VCC less 0.02 V with 40 ps edges, behind its 67 ohm loads. The edges put the data
* crossings at the detector midway between CK edges, where the phase loop holds them.
VDP dsp vcc pwl(
+ 0.00p -0.22 1027.13p -0.22 1067.13p -0.02 1212.31p -0.02 1252.31p -0.22 2138.24p -0.22
+ 2178.24p -0.02 2508.61p -0.02 2548.61p -0.22 3249.35p -0.22 3289.35p -0.02 3434.53p -0.02
+ 3474.53p -0.22 3619.72p -0.22 3659.72p -0.02 3804.90p -0.02 3844.90p -0.22 4360.46p -0.22
+ 4400.46p -0.02 5101.20p -0.02 5141.20p -0.22 5471.57p -0.22 5511.57p -0.02 5656.76p -0.02
+ 5696.76p -0.22 6212.31p -0.22 6252.31p -0.02 6397.50p -0.02 6437.50p -0.22 6582.68p -0.22
+ 6622.68p -0.02 6953.05p -0.02 6993.05p -0.22 7323.42p -0.22 7363.42p -0.02 7878.98p -0.02
+ 7918.98p -0.22 8064.16p -0.22 8104.16p -0.02 8249.35p -0.02 8289.35p -0.22 8434.53p -0.22
+ 8474.53p -0.02 8619.72p -0.02 8659.72p -0.22 8990.09p -0.22 9030.09p -0.02 9916.01p -0.02
+ 9956.01p -0.22 10101.20p -0.22 10141.20p -0.02 10286.39p -0.02 10326.39p -0.22 11027.13p -0.22
+ 11067.13p -0.02 11582.68p -0.02 11622.68p -0.22 12138.24p -0.22 12178.24p -0.02 12323.42p -0.02
+ 12363.42p -0.22 12693.79p -0.22 12733.79p -0.02 12878.98p -0.02 12918.98p -0.22 13249.35p -0.22
+ 13289.35p -0.02 13619.72p -0.02 13659.72p -0.22 13804.90p -0.22 13844.90p -0.02 14175.27p -0.02
+ 14215.27p -0.22 14360.46p -0.22 14400.46p -0.02 14545.64p -0.02 14585.64p -0.22 14730.83p -0.22
+ 14770.83p -0.02 15101.20p -0.02 15141.20p -0.22 15286.39p -0.22 15326.39p -0.02 16027.13p -0.02
+ 16067.13p -0.22 16212.31p -0.22 16252.31p -0.02 16582.68p -0.02 16622.68p -0.22 17138.24p -0.22
+ 17178.24p -0.02 17508.61p -0.02 17548.61p -0.22 17693.79p -0.22 17733.79p -0.02 17878.98p -0.02
+ 17918.98p -0.22 18249.35p -0.22 18289.35p -0.02 18434.53p -0.02 18474.53p -0.22 18619.72p -0.22
+ 18659.72p -0.02 19175.27p -0.02 19215.27p -0.22 19360.46p -0.22 19400.46p -0.02 19916.01p -0.02
+ 19956.01p -0.22 20286.39p -0.22 20326.39p -0.02 20656.76p -0.02 20696.76p -0.22 21027.13p -0.22
+ 21067.13p -0.02 21212.31p -0.02 21252.31p -0.22 21397.50p -0.22 21437.50p -0.02 21582.68p -0.02
+ 21622.68p -0.22 21767.87p -0.22 21807.87p -0.02 21953.05p -0.02 21993.05p -0.22)
VDN dsn vcc pwl(
+ 0.00p -0.02 1027.13p -0.02 1067.13p -0.22 1212.31p -0.22 1252.31p -0.02 2138.24p -0.02
+ 2178.24p -0.22 2508.61p -0.22 2548.61p -0.02 3249.35p -0.02 3289.35p -0.22 3434.53p -0.22
+ 3474.53p -0.02 3619.72p -0.02 3659.72p -0.22 3804.90p -0.22 3844.90p -0.02 4360.46p -0.02
+ 4400.46p -0.22 5101.20p -0.22 5141.20p -0.02 5471.57p -0.02 5511.57p -0.22 5656.76p -0.22
+ 5696.76p -0.02 6212.31p -0.02 6252.31p -0.22 6397.50p -0.22 6437.50p -0.02 6582.68p -0.02
+ 6622.68p -0.22 6953.05p -0.22 6993.05p -0.02 7323.42p -0.02 7363.42p -0.22 7878.98p -0.22
+ 7918.98p -0.02 8064.16p -0.02 8104.16p -0.22 8249.35p -0.22 8289.35p -0.02 8434.53p -0.02
+ 8474.53p -0.22 8619.72p -0.22 8659.72p -0.02 8990.09p -0.02 9030.09p -0.22 9916.01p -0.22
+ 9956.01p -0.02 10101.20p -0.02 10141.20p -0.22 10286.39p -0.22 10326.39p -0.02 11027.13p -0.02
+ 11067.13p -0.22 11582.68p -0.22 11622.68p -0.02 12138.24p -0.02 12178.24p -0.22 12323.42p -0.22
+ 12363.42p -0.02 12693.79p -0.02 12733.79p -0.22 12878.98p -0.22 12918.98p -0.02 13249.35p -0.02
+ 13289.35p -0.22 13619.72p -0.22 13659.72p -0.02 13804.90p -0.02 13844.90p -0.22 14175.27p -0.22
+ 14215.27p -0.02 14360.46p -0.02 14400.46p -0.22 14545.64p -0.22 14585.64p -0.02 14730.83p -0.02
+ 14770.83p -0.22 15101.20p -0.22 15141.20p -0.02 15286.39p -0.02 15326.39p -0.22 16027.13p -0.22
+ 16067.13p -0.02 16212.31p -0.02 16252.31p -0.22 16582.68p -0.22 16622.68p -0.02 17138.24p -0.02
+ 17178.24p -0.22 17508.61p -0.22 17548.61p -0.02 17693.79p -0.02 17733.79p -0.22 17878.98p -0.22
+ 17918.98p -0.02 18249.35p -0.02 18289.35p -0.22 18434.53p -0.22 18474.53p -0.02 18619.72p -0.02
+ 18659.72p -0.22 19175.27p -0.22 19215.27p -0.02 19360.46p -0.02 19400.46p -0.22 19916.01p -0.22
+ 19956.01p -0.02 20286.39p -0.02 20326.39p -0.22 20656.76p -0.22 20696.76p -0.02 21027.13p -0.02
+ 21067.13p -0.22 21212.31p -0.22 21252.31p -0.02 21397.50p -0.02 21437.50p -0.22 21582.68p -0.22
+ 21622.68p -0.02 21767.87p -0.02 21807.87p -0.22 21953.05p -0.22 21993.05p -0.02)
RDP dsp eq1p 67
RDN dsn eq1n 67

* blocks above the listed cells
.include circuits/pd_hogge.sp
.include circuits/div_cml2.sp
.include circuits/demux_cml.sp

* second equaliser stage, detector and phase pump as in the lane
Xctle2 eq1p eq1n dp dn ib_ctle vcc_fe vdd 0 ctle
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib_pd vcc_fe 0 pd_hogge
Xcp xp xn yp yn pd_en icp2 icp1 icp0 ib_cp vctl vcc_fe vdd 0 cp_hogge
VPDEN pd_en 0 {vdd}
VICP2 icp2 0 0
VICP1 icp1 0 0
VICP0 icp0 0 {vdd}
VCTL vctl 0 0.6

* clock path
Xclkbuf ringp ringn ckp ckn corp corn ib_ck vcc_fe 0 clk_buf
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib_div vcc_fe 0 div_cml2

* demultiplexers, each clocked by the phase that changes on the other CK edge
Xdemuxeven q0p q0n ck2qp ck2qn eap ean ebp ebn ib_even vcc_dmx 0 demux_cml
Xdemuxodd q1p q1n ck2ip ck2in oap oan obp obn ib_odd vcc_dmx 0 demux_cml

* crossings to CMOS, clock inputs crossed as in the lane
Xc2cclock ck2qn ck2qp ck2 ib_c2ck vcc_ck vdd_ck 0 cml2cmos
Xc2cea eap ean sea ib_c2c0 vcc_c2c vdd_c2c 0 cml2cmos
Xc2coa oap oan soa ib_c2c1 vcc_c2c vdd_c2c 0 cml2cmos
Xc2ceb ebp ebn seb ib_c2c2 vcc_c2c vdd_c2c 0 cml2cmos
Xc2cob obp obn sob ib_c2c3 vcc_c2c vdd_c2c 0 cml2cmos
