Detector and pump phase offset

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* bias
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen

* pump controls from the logic, through its output resistance
* The highest current code is used, because it puts the pump's output pole near 2 ns, and the
* ramp below needs about four time constants between each zero crossing and the ramp's ends.
.param icp2=1 icp1=1 icp0=1
VICP2 icp2_drive 0 {icp2*vdd}
RICP2 icp2_drive icp2 1k
VICP1 icp1_drive 0 {icp1*vdd}
RICP1 icp1_drive icp1 1k
VICP0 icp0_drive 0 {icp0*vdd}
RICP0 icp0_drive icp0 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* ring output, 2.7 GHz, with its phase ramped
* Each side is the top band's 513 ohm load around VCC - 0.123 V with 125 mV peak, as the
* ring gives at tt. THETA is the clock's advance in UI. It ramps the clock edge from
* about 0.5 UI late to 0.5 UI early in 15 ns and returns at the same rate.
VTHETA theta 0 pwl(0 -0.35 15n 0.65 30n -0.35)
BRINGP ringp_src 0 V = {vcc} - 0.123 + 0.125 * sin(2 * pi * 2.7e9 * time + pi * v(theta))
BRINGN ringn_src 0 V = {vcc} - 0.123 - 0.125 * sin(2 * pi * 2.7e9 * time + pi * v(theta))
RRINGP ringp_src ringp 513
RRINGN ringn_src ringn 513

* data from the second CTLE stage, 67 ohm a side at top level, 0.24 V swing
* The pattern is PRBS3 (1110010) at 5.4 Gb/s with 30 ps edges, repeated every 7 UI.
VDP dp_src vcc pwl(0 0 447.96p 0 477.96p -0.24 818.33p -0.24 848.33p 0 1003.52p 0 1033.52p -0.24
+ 1188.70p -0.24 1218.70p 0 1296.30p 0) r=0
RDP dp_src dp 67
VDN dn_src vcc pwl(0 -0.24 447.96p -0.24 477.96p 0 818.33p 0 848.33p -0.24 1003.52p -0.24 1033.52p 0
+ 1188.70p 0 1218.70p -0.24 1296.30p -0.24) r=0
RDN dn_src dn 67

* blocks above the listed cells
.include circuits/pd_hogge.sp
.include circuits/div_cml2.sp

* clock path as in the lane
Xclkbuf ringp ringn ckp ckn ib6 vcc 0 clk_buf
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib7 vcc 0 div_cml2

* detector and pump, VCTL held
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge
Xcp xp xn yp yn en icp2 icp1 icp0 ib3 vctl vcc vdd 0 cp_hogge
VCTL vctl 0 {vctl}

* input latches of both demultiplexers, clocked as in the lane, load the streams
XDEA q0p q0n ck2qn ck2qp dea_p dea_n ib8 vcc 0 cml_latch weight=2 follower=1
XDEB q0p q0n ck2qp ck2qn deb_p deb_n ib8 vcc 0 cml_latch weight=2 follower=1
XDOA q1p q1n ck2in ck2ip doa_p doa_n ib9 vcc 0 cml_latch weight=2 follower=1
XDOB q1p q1n ck2ip ck2in dob_p dob_n ib9 vcc 0 cml_latch weight=2 follower=1
XMDE ib8 ib8 0 0 sg13_lv_nmos w=10u l=1u
XMDO ib9 ib9 0 0 sg13_lv_nmos w=10u l=1u

* later demultiplexer latches and the clock crossing, as estimated pin loads
CDEAP dea_p 0 10f
CDEAN dea_n 0 10f
CDEBP deb_p 0 10f
CDEBN deb_n 0 10f
CDOAP doa_p 0 10f
CDOAN doa_n 0 10f
CDOBP dob_p 0 10f
CDOBN dob_n 0 10f
CK2IP ck2ip 0 15f
CK2IN ck2in 0 15f
CK2QP ck2qp 0 15f
CK2QN ck2qn 0 15f

* Start the operating point by plain Newton steps from every node of the tt solution at VCTL 0.35 V,
* with the divider's holding latch decided, the VCC-referred nodes following VCC and the pump's output
* side following VCTL. From gmin stepping the divider comes out balanced without mismatch, and in some
* mismatch samples the stepping fails where it has to leave that balance.
.option gmin=1e-10
.nodeset v(ck2in)={vcc-0.252} v(ck2ip)={vcc-0.000} v(ck2qn)={vcc-0.252} v(ck2qp)={vcc-0.001} v(ckn)={vcc-0.000} v(ckp)={vcc-0.236}
+ v(dea_n)={vcc-0.254} v(dea_p)={vcc-0.000} v(deb_n)={vcc-0.254} v(deb_p)={vcc-0.000} v(dn)={vcc-0.240} v(doa_n)={vcc-0.254}
+ v(doa_p)={vcc-0.000} v(dob_n)={vcc-0.254} v(dob_p)={vcc-0.000} v(dp)={vcc-0.000} v(en)=1.200 v(ib0)={vcc-0.000}
+ v(ib1)={vcc-0.000} v(ib2)=0.464 v(ib3)=0.475 v(ib4)={vcc-0.000} v(ib5)={vcc-0.000} v(ib6)=1.059
+ v(ib7)=0.464 v(ib8)=0.464 v(ib9)=0.464 v(ib10)={vcc-0.000} v(ib11)={vcc-0.000} v(ib12)={vcc-0.000}
+ v(ib13)={vcc-0.000} v(ib14)={vcc-0.000} v(ib15)={vcc-0.000} v(icp0)=1.200 v(icp1)=1.200 v(icp2)=1.200
+ v(q0n)={vcc-0.251} v(q0p)={vcc-0.001} v(q1n)={vcc-0.251} v(q1p)={vcc-0.001} v(ringn)={vcc-0.012} v(ringp)={vcc-0.234}
+ v(vccl)=1.273 v(vref)=0.602 v(vterm)={vcc-0.543} v(xbias.e2)=0.056 v(xbias.gl)=0.482 v(xbias.gt)=1.071
+ v(xbias.ks)=0.010 v(xbias.nr)=0.836 v(xbias.nt)=1.066 v(xbias.od)=1.287 v(xbias.og)={vcc-1.047} v(xbias.pg)=1.269
+ v(xbias.tail)=0.240 v(xbias.vb1)=0.747 v(xbias.vbg)=1.036 v(xbias.vfb)=1.038 v(xbias.vq5)=0.747 v(xbias.xcc.1)={vcc-1.047}
+ v(xbias.xcl.1)=1.273 v(xbias.xct1.1)={vcc-0.543} v(xbias.xct2.1)={vcc-0.543} v(xbias.xct3.1)={vcc-0.543} v(xbias.xct4.1)={vcc-0.543} v(xbias.xl)=1.275
+ v(xbias.xq1.s1)=0.000 v(xbias.xq1.t)=0.179 v(xbias.xq2.s1)=0.000 v(xbias.xq2.t)=0.045 v(xbias.xq5.s1)=0.000 v(xbias.xq5.t)=0.179
+ v(xbias.xr2.dt)=0.000 v(xbias.xr3.dt)=0.000 v(xbias.xr4.dt)=0.000 v(xbias.xrl1.dt)=0.000 v(xbias.xrl2.dt)=0.000 v(xbias.xrt1.dt)=0.000
+ v(xbias.xrt2.dt)=0.000 v(xbias.xrv.dt)=0.000 v(xbias.xt)={vcc-0.539} v(xclkbuf.e1)={vcc-0.850} v(xclkbuf.e2)={vcc-0.870} v(xclkbuf.e3)={vcc-0.913}
+ v(xclkbuf.s1n)={vcc-0.001} v(xclkbuf.s1p)={vcc-0.236} v(xclkbuf.s2n)={vcc-0.001} v(xclkbuf.s2p)={vcc-0.236} v(xclkbuf.xq1n.s1)=0.000 v(xclkbuf.xq1n.t)=2.870
+ v(xclkbuf.xq1p.s1)=0.000 v(xclkbuf.xq1p.t)=0.001 v(xclkbuf.xq2n.s1)=0.000 v(xclkbuf.xq2n.t)=5.926 v(xclkbuf.xq2p.s1)=0.000 v(xclkbuf.xq2p.t)=0.003
+ v(xclkbuf.xq3n.s1)=0.000 v(xclkbuf.xq3n.t)=12.635 v(xclkbuf.xq3p.s1)=0.000 v(xclkbuf.xq3p.t)=0.016 v(xclkbuf.xr1n.dt)=0.000 v(xclkbuf.xr1p.dt)=0.000
+ v(xclkbuf.xr2n.dt)=0.000 v(xclkbuf.xr2p.dt)=0.000 v(xclkbuf.xr3n.dt)=0.000 v(xclkbuf.xr3p.dt)=0.000 v(xcp.casn)={0.718-0.058*vctl} v(xcp.casp)=0.320
+ v(xcp.casx)=0.654 v(xcp.casy)=0.654 v(xcp.chain)=0.275 v(xcp.dac0)=0.515 v(xcp.dac1)=0.515 v(xcp.dac2)=0.515
+ v(xcp.dacf)=0.515 v(xcp.daco)=0.543 v(xcp.dummy)={vcc-0.983} v(xcp.enb)=0.000 v(xcp.eni)=1.200 v(xcp.fmir)={0.497-0.017*vctl}
+ v(xcp.folb)=0.374 v(xcp.folg)={vcc-1.089} v(xcp.ftail)={vcc-1.491+0.966*vctl} v(xcp.nb)=0.421 v(xcp.park)={0.028+0.945*vctl} v(xcp.pb1)={vcc-0.984}
+ v(xcp.pvd)=0.389 v(xcp.sinkd)=0.269 v(xcp.sno)={0.159+0.517*vctl} v(xcp.sum)={vcc-0.983} v(xcp.tailx)=0.915 v(xcp.taily)=0.915
+ v(xcp.txd)=0.269 v(xcp.tyd)=0.269 v(xcp.upd)={vcc-0.982} v(xcp.upo)={0.463+0.483*vctl} v(xcp.xcpark.1)={0.028+0.945*vctl} v(xcp.xqxn.s1)=0.000
+ v(xcp.xqxn.t)=0.364 v(xcp.xqxp.s1)=0.000 v(xcp.xqxp.t)=0.000 v(xcp.xqyn.s1)=0.000 v(xcp.xqyn.t)=0.340 v(xcp.xqyp.s1)=0.000
+ v(xcp.xqyp.t)=0.000 v(xdea.cknl)={vcc-0.794} v(xdea.ckpl)={vcc-1.043} v(xdea.hold)={vcc-0.816} v(xdea.sinkn)=0.828 v(xdea.sinkp)=0.617
+ v(xdea.tail)=0.891 v(xdea.track)={vcc-0.577} v(xdea.xq1.s1)=0.000 v(xdea.xq1.t)=0.000 v(xdea.xq2.s1)=0.000 v(xdea.xq2.t)=0.000
+ v(xdea.xq3.s1)=0.000 v(xdea.xq3.t)=1.412 v(xdea.xq4.s1)=0.000 v(xdea.xq4.t)=0.000 v(xdea.xq5.s1)=0.000 v(xdea.xq5.t)=0.000
+ v(xdea.xq6.s1)=0.000 v(xdea.xq6.t)=1.995 v(xdea.xq7.s1)=0.000 v(xdea.xq7.t)=1.241 v(xdea.xq8.s1)=0.000 v(xdea.xq8.t)=0.990
+ v(xdea.xrln.dt)=0.000 v(xdea.xrlp.dt)=0.000 v(xdea.xrn.dt)=0.000 v(xdea.xrp.dt)=0.000 v(xdeb.cknl)={vcc-1.043} v(xdeb.ckpl)={vcc-0.794}
+ v(xdeb.hold)={vcc-0.577} v(xdeb.sinkn)=0.617 v(xdeb.sinkp)=0.828 v(xdeb.tail)=0.891 v(xdeb.track)={vcc-0.816} v(xdeb.xq1.s1)=0.000
+ v(xdeb.xq1.t)=1.413 v(xdeb.xq2.s1)=0.000 v(xdeb.xq2.t)=0.000 v(xdeb.xq3.s1)=0.000 v(xdeb.xq3.t)=0.000 v(xdeb.xq4.s1)=0.000
+ v(xdeb.xq4.t)=0.000 v(xdeb.xq5.s1)=0.000 v(xdeb.xq5.t)=1.995 v(xdeb.xq6.s1)=0.000 v(xdeb.xq6.t)=0.000 v(xdeb.xq7.s1)=0.000
+ v(xdeb.xq7.t)=0.990 v(xdeb.xq8.s1)=0.000 v(xdeb.xq8.t)=1.241 v(xdeb.xrln.dt)=0.000 v(xdeb.xrlp.dt)=0.000 v(xdeb.xrn.dt)=0.000
+ v(xdeb.xrp.dt)=0.000 v(xdiv.xmaster.cknl)={vcc-0.794} v(xdiv.xmaster.ckpl)={vcc-1.027} v(xdiv.xmaster.hold)={vcc-0.859} v(xdiv.xmaster.sinkn)=0.829 v(xdiv.xmaster.sinkp)=0.631
+ v(xdiv.xmaster.tail)=0.849 v(xdiv.xmaster.track)={vcc-0.625} v(xdiv.xmaster.xq1.s1)=0.000 v(xdiv.xmaster.xq1.t)=0.000 v(xdiv.xmaster.xq2.s1)=0.000 v(xdiv.xmaster.xq2.t)=0.002
+ v(xdiv.xmaster.xq3.s1)=0.000 v(xdiv.xmaster.xq3.t)=4.542 v(xdiv.xmaster.xq4.s1)=0.000 v(xdiv.xmaster.xq4.t)=0.001 v(xdiv.xmaster.xq5.s1)=0.000 v(xdiv.xmaster.xq5.t)=0.002
+ v(xdiv.xmaster.xq6.s1)=0.000 v(xdiv.xmaster.xq6.t)=5.927 v(xdiv.xmaster.xq7.s1)=0.000 v(xdiv.xmaster.xq7.t)=1.225 v(xdiv.xmaster.xq8.s1)=0.000 v(xdiv.xmaster.xq8.t)=0.995
+ v(xdiv.xmaster.xrln.dt)=0.000 v(xdiv.xmaster.xrlp.dt)=0.000 v(xdiv.xmaster.xrn.dt)=0.000 v(xdiv.xmaster.xrp.dt)=0.000 v(xdiv.xslave.cknl)={vcc-1.027} v(xdiv.xslave.ckpl)={vcc-0.794}
+ v(xdiv.xslave.hold)={vcc-0.625} v(xdiv.xslave.sinkn)=0.631 v(xdiv.xslave.sinkp)=0.829 v(xdiv.xslave.tail)=0.849 v(xdiv.xslave.track)={vcc-0.859} v(xdiv.xslave.xq1.s1)=0.000
+ v(xdiv.xslave.xq1.t)=4.541 v(xdiv.xslave.xq2.s1)=0.000 v(xdiv.xslave.xq2.t)=0.001 v(xdiv.xslave.xq3.s1)=0.000 v(xdiv.xslave.xq3.t)=0.001 v(xdiv.xslave.xq4.s1)=0.000
+ v(xdiv.xslave.xq4.t)=0.000 v(xdiv.xslave.xq5.s1)=0.000 v(xdiv.xslave.xq5.t)=5.927 v(xdiv.xslave.xq6.s1)=0.000 v(xdiv.xslave.xq6.t)=0.002 v(xdiv.xslave.xq7.s1)=0.000
+ v(xdiv.xslave.xq7.t)=0.995 v(xdiv.xslave.xq8.s1)=0.000 v(xdiv.xslave.xq8.t)=1.225 v(xdiv.xslave.xrln.dt)=0.000 v(xdiv.xslave.xrlp.dt)=0.000 v(xdiv.xslave.xrn.dt)=0.000
+ v(xdiv.xslave.xrp.dt)=0.000 v(xdoa.cknl)={vcc-0.793} v(xdoa.ckpl)={vcc-1.043} v(xdoa.hold)={vcc-0.816} v(xdoa.sinkn)=0.829 v(xdoa.sinkp)=0.617
+ v(xdoa.tail)=0.892 v(xdoa.track)={vcc-0.576} v(xdoa.xq1.s1)=0.000 v(xdoa.xq1.t)=0.000 v(xdoa.xq2.s1)=0.000 v(xdoa.xq2.t)=0.000
+ v(xdoa.xq3.s1)=0.000 v(xdoa.xq3.t)=1.412 v(xdoa.xq4.s1)=0.000 v(xdoa.xq4.t)=0.000 v(xdoa.xq5.s1)=0.000 v(xdoa.xq5.t)=0.000
+ v(xdoa.xq6.s1)=0.000 v(xdoa.xq6.t)=1.993 v(xdoa.xq7.s1)=0.000 v(xdoa.xq7.t)=1.241 v(xdoa.xq8.s1)=0.000 v(xdoa.xq8.t)=0.989
+ v(xdoa.xrln.dt)=0.000 v(xdoa.xrlp.dt)=0.000 v(xdoa.xrn.dt)=0.000 v(xdoa.xrp.dt)=0.000 v(xdob.cknl)={vcc-1.043} v(xdob.ckpl)={vcc-0.793}
+ v(xdob.hold)={vcc-0.576} v(xdob.sinkn)=0.617 v(xdob.sinkp)=0.829 v(xdob.tail)=0.892 v(xdob.track)={vcc-0.816} v(xdob.xq1.s1)=0.000
+ v(xdob.xq1.t)=1.413 v(xdob.xq2.s1)=0.000 v(xdob.xq2.t)=0.000 v(xdob.xq3.s1)=0.000 v(xdob.xq3.t)=0.000 v(xdob.xq4.s1)=0.000
+ v(xdob.xq4.t)=0.000 v(xdob.xq5.s1)=0.000 v(xdob.xq5.t)=1.993 v(xdob.xq6.s1)=0.000 v(xdob.xq6.t)=0.000 v(xdob.xq7.s1)=0.000
+ v(xdob.xq7.t)=0.989 v(xdob.xq8.s1)=0.000 v(xdob.xq8.t)=1.241 v(xdob.xrln.dt)=0.000 v(xdob.xrlp.dt)=0.000 v(xdob.xrn.dt)=0.000
+ v(xdob.xrp.dt)=0.000 v(xn)={vcc-0.815} v(xp)={vcc-1.064} v(xpd.dln)={vcc-0.240} v(xpd.dlp)={vcc-0.000} v(xpd.l1n)={vcc-0.251}
+ v(xpd.l1p)={vcc-0.001} v(xpd.l2n)={vcc-0.251} v(xpd.l2p)={vcc-0.000} v(xpd.sxn)=0.811 v(xpd.sxp)=0.600 v(xpd.syn)=0.811
+ v(xpd.syp)=0.600 v(xpd.xin)={vcc-0.000} v(xpd.xip)={vcc-0.251} v(xpd.xl1.cknl)={vcc-0.794} v(xpd.xl1.ckpl)={vcc-1.027} v(xpd.xl1.hold)={vcc-0.874}
+ v(xpd.xl1.sinkn)=0.829 v(xpd.xl1.sinkp)=0.631 v(xpd.xl1.tail)=0.835 v(xpd.xl1.track)={vcc-0.639} v(xpd.xl1.xq1.s1)=0.000 v(xpd.xl1.xq1.t)=0.002
+ v(xpd.xl1.xq2.s1)=0.000 v(xpd.xl1.xq2.t)=0.000 v(xpd.xl1.xq3.s1)=0.000 v(xpd.xl1.xq3.t)=6.189 v(xpd.xl1.xq4.s1)=0.000 v(xpd.xl1.xq4.t)=0.002
+ v(xpd.xl1.xq5.s1)=0.000 v(xpd.xl1.xq5.t)=0.004 v(xpd.xl1.xq6.s1)=0.000 v(xpd.xl1.xq6.t)=7.878 v(xpd.xl1.xq7.s1)=0.000 v(xpd.xl1.xq7.t)=1.225
+ v(xpd.xl1.xq8.s1)=0.000 v(xpd.xl1.xq8.t)=0.999 v(xpd.xl1.xrln.dt)=0.000 v(xpd.xl1.xrlp.dt)=0.000 v(xpd.xl1.xrn.dt)=0.000 v(xpd.xl1.xrp.dt)=0.000
+ v(xpd.xl2.cknl)={vcc-1.027} v(xpd.xl2.ckpl)={vcc-0.794} v(xpd.xl2.hold)={vcc-0.639} v(xpd.xl2.sinkn)=0.631 v(xpd.xl2.sinkp)=0.829 v(xpd.xl2.tail)=0.835
+ v(xpd.xl2.track)={vcc-0.873} v(xpd.xl2.xq1.s1)=0.000 v(xpd.xl2.xq1.t)=6.182 v(xpd.xl2.xq2.s1)=0.000 v(xpd.xl2.xq2.t)=0.003 v(xpd.xl2.xq3.s1)=0.000
+ v(xpd.xl2.xq3.t)=0.002 v(xpd.xl2.xq4.s1)=0.000 v(xpd.xl2.xq4.t)=0.000 v(xpd.xl2.xq5.s1)=0.000 v(xpd.xl2.xq5.t)=7.885 v(xpd.xl2.xq6.s1)=0.000
+ v(xpd.xl2.xq6.t)=0.004 v(xpd.xl2.xq7.s1)=0.000 v(xpd.xl2.xq7.t)=0.999 v(xpd.xl2.xq8.s1)=0.000 v(xpd.xl2.xq8.t)=1.225 v(xpd.xl2.xrln.dt)=0.000
+ v(xpd.xl2.xrlp.dt)=0.000 v(xpd.xl2.xrn.dt)=0.000 v(xpd.xl2.xrp.dt)=0.000 v(xpd.xl3.cknl)={vcc-1.027} v(xpd.xl3.ckpl)={vcc-0.794} v(xpd.xl3.hold)={vcc-0.639}
+ v(xpd.xl3.sinkn)=0.631 v(xpd.xl3.sinkp)=0.829 v(xpd.xl3.tail)=0.835 v(xpd.xl3.track)={vcc-0.874} v(xpd.xl3.xq1.s1)=0.000 v(xpd.xl3.xq1.t)=6.189
+ v(xpd.xl3.xq2.s1)=0.000 v(xpd.xl3.xq2.t)=0.002 v(xpd.xl3.xq3.s1)=0.000 v(xpd.xl3.xq3.t)=0.002 v(xpd.xl3.xq4.s1)=0.000 v(xpd.xl3.xq4.t)=0.000
+ v(xpd.xl3.xq5.s1)=0.000 v(xpd.xl3.xq5.t)=7.878 v(xpd.xl3.xq6.s1)=0.000 v(xpd.xl3.xq6.t)=0.004 v(xpd.xl3.xq7.s1)=0.000 v(xpd.xl3.xq7.t)=0.999
+ v(xpd.xl3.xq8.s1)=0.000 v(xpd.xl3.xq8.t)=1.225 v(xpd.xl3.xrln.dt)=0.000 v(xpd.xl3.xrlp.dt)=0.000 v(xpd.xl3.xrn.dt)=0.000 v(xpd.xl3.xrp.dt)=0.000
+ v(xpd.xl4.cknl)={vcc-0.794} v(xpd.xl4.ckpl)={vcc-1.027} v(xpd.xl4.hold)={vcc-0.873} v(xpd.xl4.sinkn)=0.829 v(xpd.xl4.sinkp)=0.631 v(xpd.xl4.tail)=0.835
+ v(xpd.xl4.track)={vcc-0.639} v(xpd.xl4.xq1.s1)=0.000 v(xpd.xl4.xq1.t)=0.002 v(xpd.xl4.xq2.s1)=0.000 v(xpd.xl4.xq2.t)=0.000 v(xpd.xl4.xq3.s1)=0.000
+ v(xpd.xl4.xq3.t)=6.183 v(xpd.xl4.xq4.s1)=0.000 v(xpd.xl4.xq4.t)=0.002 v(xpd.xl4.xq5.s1)=0.000 v(xpd.xl4.xq5.t)=0.004 v(xpd.xl4.xq6.s1)=0.000
+ v(xpd.xl4.xq6.t)=7.884 v(xpd.xl4.xq7.s1)=0.000 v(xpd.xl4.xq7.t)=1.225 v(xpd.xl4.xq8.s1)=0.000 v(xpd.xl4.xq8.t)=0.999 v(xpd.xl4.xrln.dt)=0.000
+ v(xpd.xl4.xrlp.dt)=0.000 v(xpd.xl4.xrn.dt)=0.000 v(xpd.xl4.xrp.dt)=0.000 v(xpd.xqxn.s1)=0.000 v(xpd.xqxn.t)=2.020 v(xpd.xqxp.s1)=0.000
+ v(xpd.xqxp.t)=2.519 v(xpd.xqyn.s1)=0.000 v(xpd.xqyn.t)=2.020 v(xpd.xqyp.s1)=0.000 v(xpd.xqyp.t)=2.519 v(xpd.xrdn.dt)=0.000
+ v(xpd.xrdp.dt)=0.000 v(xpd.xrxn.dt)=0.000 v(xpd.xrxp.dt)=0.000 v(xpd.xryn.dt)=0.000 v(xpd.xryp.dt)=0.000 v(xpd.xxe.bnl)={vcc-1.043}
+ v(xpd.xxe.bpl)={vcc-0.793} v(xpd.xxe.ehigh)={vcc-0.874} v(xpd.xxe.elow)={vcc-0.625} v(xpd.xxe.sinkn)=0.618 v(xpd.xxe.sinkp)=0.829 v(xpd.xxe.tail)=0.835
+ v(xpd.xxe.xq1.s1)=0.000 v(xpd.xxe.xq1.t)=6.191 v(xpd.xxe.xq2.s1)=0.000 v(xpd.xxe.xq2.t)=0.002 v(xpd.xxe.xq3.s1)=0.000 v(xpd.xxe.xq3.t)=0.001
+ v(xpd.xxe.xq4.s1)=0.000 v(xpd.xxe.xq4.t)=0.000 v(xpd.xxe.xq5.s1)=0.000 v(xpd.xxe.xq5.t)=7.878 v(xpd.xxe.xq6.s1)=0.000 v(xpd.xxe.xq6.t)=0.002
+ v(xpd.xxe.xq7.s1)=0.000 v(xpd.xxe.xq7.t)=0.999 v(xpd.xxe.xq8.s1)=0.000 v(xpd.xxe.xq8.t)=1.240 v(xpd.xxe.xrln.dt)=0.000 v(xpd.xxe.xrlp.dt)=0.000
+ v(xpd.xxe.xrn.dt)=0.000 v(xpd.xxe.xrp.dt)=0.000 v(xpd.xxr.bnl)={vcc-1.043} v(xpd.xxr.bpl)={vcc-0.794} v(xpd.xxr.ehigh)={vcc-0.873} v(xpd.xxr.elow)={vcc-0.624}
+ v(xpd.xxr.sinkn)=0.618 v(xpd.xxr.sinkp)=0.829 v(xpd.xxr.tail)=0.835 v(xpd.xxr.xq1.s1)=0.000 v(xpd.xxr.xq1.t)=6.184 v(xpd.xxr.xq2.s1)=0.000
+ v(xpd.xxr.xq2.t)=0.002 v(xpd.xxr.xq3.s1)=0.000 v(xpd.xxr.xq3.t)=0.001 v(xpd.xxr.xq4.s1)=0.000 v(xpd.xxr.xq4.t)=0.000 v(xpd.xxr.xq5.s1)=0.000
+ v(xpd.xxr.xq5.t)=7.888 v(xpd.xxr.xq6.s1)=0.000 v(xpd.xxr.xq6.t)=0.002 v(xpd.xxr.xq7.s1)=0.000 v(xpd.xxr.xq7.t)=0.999 v(xpd.xxr.xq8.s1)=0.000
+ v(xpd.xxr.xq8.t)=1.240 v(xpd.xxr.xrln.dt)=0.000 v(xpd.xxr.xrlp.dt)=0.000 v(xpd.xxr.xrn.dt)=0.000 v(xpd.xxr.xrp.dt)=0.000 v(xpd.yin)={vcc-0.000}
+ v(xpd.yip)={vcc-0.251} v(yn)={vcc-0.815} v(yp)={vcc-1.064}

.control
set noaskquit

* keep only the vectors the measurements read
* The run stops once the last window's clock edges are in, before the ramp ends. Keep the
* largest step at 5 ps, because 6 ps aborted a mismatch sample with a time step too small.
save v(dp) v(dn) v(ckp) v(ckn) i(vctl)
tran 1p 29.6n 0 5p

let ui = 1 / 5.4e9
let tck = 2 * ui
let apex = 15e-9
let width = 7 * tck

* find the data crossing phase at the detector input
let total = 0
let lowest = 1
let highest = -1
let count = 0
while count < 8
  let after = 2e-9 + count * 1.3e-9
  let tx = -1
  meas tran tx when v(dp)=v(dn) cross=1 td=$&after
  if tx < 0
    echo pdcp: failed: no data crossing after $&after s
    quit 1
  end
  let phase = tx - ui * floor(tx / ui)
  let total = total + phase
  if phase < lowest
    let lowest = phase
  end
  if phase > highest
    let highest = phase
  end
  let count = count + 1
end
let data_phase = total / 8
if highest - lowest > 5e-12
  echo pdcp: failed: data crossings spread over $&lowest to $&highest s
  quit 1
end

* average the current over 7 CK periods in windows mirrored about the apex
* The pump's output lags its static curve by its time constant. The lag has opposite signs
* on the two passes, so the mean of the two windows of a pair is the static current.
let pairs = 36
let phase_ps = vector(pairs)
let current_ua = vector(pairs)
let split_total = 0
let k = 0
while k < pairs
  let x = (k + 0.5) * tck
  let side = 0
  while side < 2
    let centre = apex - x
    if side > 0.5
      let centre = apex + x
    end
    let from = centre - width / 2
    let to = centre + width / 2
    let current = 0
    meas tran current avg i(vctl) from=$&from to=$&to

    * clock phase at the window's centre, from the rising and the falling edges around it
    * Each edge type is interpolated to the centre, and their mean leaves out the clock's
    * duty error, which the detector splits between the even and odd samples.
    let start = centre - tck
    let rise_a = -1
    let rise_b = -1
    let fall_a = -1
    let fall_b = -1
    meas tran rise_a when v(ckp)=v(ckn) rise=1 td=$&start
    meas tran rise_b when v(ckp)=v(ckn) rise=2 td=$&start
    meas tran fall_a when v(ckp)=v(ckn) fall=1 td=$&start
    meas tran fall_b when v(ckp)=v(ckn) fall=2 td=$&start
    if rise_a < 0 or rise_b < 0 or fall_a < 0 or fall_b < 0
      echo pdcp: failed: no clock edges around $&centre s
      quit 1
    end

    * Sign: a positive offset means the clock edge comes after the eye's centre.
    let rise_oa = rise_a - data_phase - ui / 2
    let rise_oa = rise_oa - ui * floor(rise_oa / ui + 0.5)
    let rise_ob = rise_b - data_phase - ui / 2
    let rise_ob = rise_ob - ui * floor((rise_ob - rise_oa) / ui + 0.5)
    let rise_offset = rise_oa + (rise_ob - rise_oa) * (centre - rise_a) / (rise_b - rise_a)
    let fall_oa = fall_a - data_phase - ui / 2
    let fall_oa = fall_oa - ui * floor((fall_oa - rise_offset) / ui + 0.5)
    let fall_ob = fall_b - data_phase - ui / 2
    let fall_ob = fall_ob - ui * floor((fall_ob - fall_oa) / ui + 0.5)
    let fall_offset = fall_oa + (fall_ob - fall_oa) * (centre - fall_a) / (fall_b - fall_a)
    let edge_offset = (rise_offset + fall_offset) / 2
    let split_total = split_total + rise_offset - fall_offset
    if side < 0.5
      let offset_early = edge_offset
      let i_early = current
    else
      let offset_late = edge_offset
      let i_late = current
    end
    let side = side + 1
  end

  * pair the two passes
  let offset_late = offset_late - ui * floor((offset_late - offset_early) / ui + 0.5)
  let phase_now = (offset_early + offset_late) / 2 * 1e12
  let current_now = (i_early + i_late) / 2 * 1e6
  let lag_now = (i_early - i_late) / 2 * 1e6
  let phase_ps[k] = phase_now
  let current_ua[k] = current_now
  echo pdcp: clock $&phase_now ps from the eye centre, net $&current_now uA, lag $&lag_now uA
  let k = k + 1
end
let edge_split_ps = split_total / (2 * pairs) * 1e12

* find the stable zero, where the current rises with the phase
let best = ui * 1e12
let offset = 1e9
let k = 0
while k < pairs - 1
  let p0 = phase_ps[k]
  let p1 = phase_ps[k + 1]
  let c0 = current_ua[k]
  let c1 = current_ua[k + 1]
  if c0 * c1 <= 0 and c0 <> c1 and (c1 - c0) * (p1 - p0) > 0 and abs(p0) < ui * 1e12 * 0.45
    let zero = p0 - c0 * (p1 - p0) / (c1 - c0)
    if abs(zero) < best
      let best = abs(zero)
      let offset = zero
    end
  end
  let k = k + 1
end
if offset > 1e8
  echo pdcp: failed: the net current has no rising zero within 0.45 UI of the eye centre
  quit 1
end

* fit the slope within 0.15 UI of the zero
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < pairs
  let dx = phase_ps[k] - offset
  if abs(dx) < ui * 1e12 * 0.15
    let n = n + 1
    let sx = sx + dx
    let sy = sy + current_ua[k]
    let sxx = sxx + dx * dx
    let sxy = sxy + dx * current_ua[k]
  end
  let k = k + 1
end
if n < 3
  echo pdcp: failed: fewer than three windows near the zero
  quit 1
end
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let gain_ua_per_ui = slope * ui * 1e12

* write the curve with the phase rising
echo * clock phase from the eye centre (ps), net current into VCTL (uA) > pdcp_curve.txt
let k = 0
while k < pairs
  let index = k
  if phase_ps[1] > phase_ps[pairs - 2]
    let index = pairs - 1 - k
  end
  let phase_now = phase_ps[index]
  let current_now = current_ua[index]
  echo $&phase_now $&current_now >> pdcp_curve.txt
  let k = k + 1
end

echo "offset_ps = $&offset"
echo "gain_ua_per_ui = $&gain_ua_per_ui"
echo "edge_split_ps = $&edge_split_ps"
.endc

.end
