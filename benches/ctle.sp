CTLE pair with bias generator

* supply each block from its own source
VCCB vccb 0 {vcc}
VCC1 vcc1 0 {vcc}
VCC2 vcc2 0 {vcc}
VDD vdd 0 {vdd}

* load spare bias outputs with copies of a block's bias diode
.subckt bias_load pin VSS
XM pin pin VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
XB ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vccb 0 vref bias_gen
XL2 ib2 0 bias_load
XL3 ib3 0 bias_load
XL4 ib4 0 bias_load
XL5 ib5 0 bias_load
XL6 ib6 0 bias_load
XL7 ib7 0 bias_load
XL8 ib8 0 bias_load
XL9 ib9 0 bias_load
XL10 ib10 0 bias_load
XL11 ib11 0 bias_load
XL12 ib12 0 bias_load
XL13 ib13 0 bias_load
XL14 ib14 0 bias_load
XL15 ib15 0 bias_load
VIB0 ib0 ibias1 0
VIB1 ib1 ibias2 0

* load VCCL like the band switch level shifter
ILS vccb vccl 50u

* drive 200 mVppd of PRBS7 at 5.4 Gb/s from 50 ohm a side around VTERM
* The sources sit at their differential mean for the operating point.
VSP sp vterm dc 0 ac 0.5 pwl(
+ 0.0p 0 500.0p 0 530.0p -0.05 1611.1p -0.05 1641.1p 0.05 1796.3p 0.05 1826.3p -0.05 2722.2p -0.05
+ 2752.2p 0.05 3092.6p 0.05 3122.6p -0.05 3833.3p -0.05 3863.3p 0.05 4018.5p 0.05 4048.5p -0.05
+ 4203.7p -0.05 4233.7p 0.05 4388.9p 0.05 4418.9p -0.05 4944.4p -0.05 4974.4p 0.05 5685.2p 0.05
+ 5715.2p -0.05 6055.6p -0.05 6085.6p 0.05 6240.7p 0.05 6270.7p -0.05 6796.3p -0.05 6826.3p 0.05
+ 6981.5p 0.05 7011.5p -0.05 7166.7p -0.05 7196.7p 0.05 7537.0p 0.05 7567.0p -0.05 7907.4p -0.05
+ 7937.4p 0.05 8463.0p 0.05 8493.0p -0.05 8648.1p -0.05 8678.1p 0.05 8833.3p 0.05 8863.3p -0.05
+ 9018.5p -0.05 9048.5p 0.05 9203.7p 0.05 9233.7p -0.05 9574.1p -0.05 9604.1p 0.05 10500.0p 0.05
+ 10530.0p -0.05 10685.2p -0.05 10715.2p 0.05 10870.4p 0.05 10900.4p -0.05 11611.1p -0.05 11641.1p
+ 0.05 12166.7p 0.05 12196.7p -0.05 12351.8p -0.05 )
VSN sn vterm dc 0 ac 0.5 180 pwl(
+ 0.0p 0 500.0p 0 530.0p 0.05 1611.1p 0.05 1641.1p -0.05 1796.3p -0.05 1826.3p 0.05 2722.2p 0.05
+ 2752.2p -0.05 3092.6p -0.05 3122.6p 0.05 3833.3p 0.05 3863.3p -0.05 4018.5p -0.05 4048.5p 0.05
+ 4203.7p 0.05 4233.7p -0.05 4388.9p -0.05 4418.9p 0.05 4944.4p 0.05 4974.4p -0.05 5685.2p -0.05
+ 5715.2p 0.05 6055.6p 0.05 6085.6p -0.05 6240.7p -0.05 6270.7p 0.05 6796.3p 0.05 6826.3p -0.05
+ 6981.5p -0.05 7011.5p 0.05 7166.7p 0.05 7196.7p -0.05 7537.0p -0.05 7567.0p 0.05 7907.4p 0.05
+ 7937.4p -0.05 8463.0p -0.05 8493.0p 0.05 8648.1p 0.05 8678.1p -0.05 8833.3p -0.05 8863.3p 0.05
+ 9018.5p 0.05 9048.5p -0.05 9203.7p -0.05 9233.7p 0.05 9574.1p 0.05 9604.1p -0.05 10500.0p -0.05
+ 10530.0p 0.05 10685.2p 0.05 10715.2p -0.05 10870.4p -0.05 10900.4p 0.05 11611.1p 0.05 11641.1p -0.05
+ 12166.7p -0.05 12196.7p 0.05 12351.8p 0.05 )
RSP sp inp 50
RSN sn inn 50

* add the pad capacitance
XCPP inp 0 cparasitic c=200f
XCPN inn 0 cparasitic c=200f

* cascade the two stages
X1 inp inn o1p o1n ibias1 vcc1 vdd 0 ctle
X2 o1p o1n o2p o2n ibias2 vcc2 vdd 0 ctle

* load the output like the detector's data input
XCLP o2p 0 cparasitic c=20f
XCLN o2n 0 cparasitic c=20f

* ramp a second bias generator's supplies over 1 us
* The ramps start at 1 mV because the HBT model's self-heating returns NaN at -40 C with every
* terminal at exactly 0 V, and the operating point then fails.
VCCR vccr 0 pwl(0 1m 1u {vcc})
VDDR vddr 0 pwl(0 1m 1u {vdd})
XR ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 ir8 ir9 ir10 ir11 ir12 ir13 ir14 ir15 vtermr vcclr vddr vccr 0 vrefr bias_gen
VIR0 ir0 irl0 0
XLR0 irl0 0 bias_load

.control
* mark every figure failed until its analysis has run
* A failed let or meas leaves its figure blank, which is never read as a number either.
set vce_op_s = failed
set vbc_op_s = failed
set p1_s = failed
set p2_s = failed
set pb_s = failed
set ib0_s = failed
set ib1_s = failed
set vib_s = failed
set vterm_s = failed
set vccl_s = failed
set gdc_s = failed
set g27_s = failed
set g4_s = failed
set vce_tran_s = failed
set vbc_tran_s = failed
set swing_s = failed
set ir0_2us_s = failed
set ir0_s = failed
set vbgr_s = failed
set ksr_s = failed

echo "ctle: operating point"
op
let oce1 = v(o1n)-v(x1.ep)
let oce2 = v(o1p)-v(x1.en)
let oce3 = v(o2n)-v(x2.ep)
let oce4 = v(o2p)-v(x2.en)
let oce5 = v(xb.vb1)
let oce6 = v(xb.pg)-v(xb.e2)
let oce7 = v(xb.vq5)
let obc1 = v(inp)-v(o1n)
let obc2 = v(inn)-v(o1p)
let obc3 = v(o1p)-v(o2n)
let obc4 = v(o1n)-v(o2p)
let obc5 = 0*v(xb.vb1)
let obc6 = v(xb.vb1)-v(xb.pg)
let obc7 = 0*v(xb.vq5)
let vce_op = oce1
let vbc_op = obc1
foreach k 2 3 4 5 6 7
  let vce_op = vce_op*(vce_op ge oce$k) + oce$k*(oce$k gt vce_op)
  let vbc_op = vbc_op*(vbc_op ge obc$k) + obc$k*(obc$k gt vbc_op)
end
* A failed let keeps its old value, so a device whose line failed would drop out of the loop silently.
* The sum goes into a new vector, which then stays undefined and the figure fails.
let vce_op_all = vce_op + 0*(oce1+oce2+oce3+oce4+oce5+oce6+oce7)
let vbc_op_all = vbc_op + 0*(obc1+obc2+obc3+obc4+obc5+obc6+obc7)
let p1 = -i(vcc1)*v(vcc1)*1e3
let p2 = -i(vcc2)*v(vcc2)*1e3
let pb = -i(vccb)*v(vccb)*1e3
let ib0_ua = i(vib0)*1e6
let ib1_ua = i(vib1)*1e6
let vib = v(ibias1)
let vterm_drop = v(vccb)-v(vterm)
let vccl_drop = v(vccb)-v(vccl)
set vce_op_s = "$&vce_op_all"
set vbc_op_s = "$&vbc_op_all"
set p1_s = "$&p1"
set p2_s = "$&p2"
set pb_s = "$&pb"
set ib0_s = "$&ib0_ua"
set ib1_s = "$&ib1_ua"
set vib_s = "$&vib"
set vterm_s = "$&vterm_drop"
set vccl_s = "$&vccl_drop"

echo "ctle: ac response"
ac dec 50 1e6 1e10
let g = db(v(o2p)-v(o2n))
meas ac gdc find g at=1e6
meas ac g27 find g at=2.7e9
meas ac g4 find g at=4e9
set gdc_s = "$&gdc"
set g27_s = "$&g27"
set g4_s = "$&g4"

echo "ctle: transient, 64 bits of PRBS7"
tran 2p 12.5n
* A failed transient leaves the ac plot current, which has no time vector, so these lines fail too.
let tce1 = vecmax(v(o1n)-v(x1.ep)) + 0*vecmax(time)
let tce2 = vecmax(v(o1p)-v(x1.en))
let tce3 = vecmax(v(o2n)-v(x2.ep))
let tce4 = vecmax(v(o2p)-v(x2.en))
let tce5 = vecmax(v(xb.vb1))
let tce6 = vecmax(v(xb.pg)-v(xb.e2))
let tce7 = vecmax(v(xb.vq5))
let tbc1 = vecmax(v(inp)-v(o1n)) + 0*vecmax(time)
let tbc2 = vecmax(v(inn)-v(o1p))
let tbc3 = vecmax(v(o1p)-v(o2n))
let tbc4 = vecmax(v(o1n)-v(o2p))
let tbc5 = 0
let tbc6 = vecmax(v(xb.vb1)-v(xb.pg))
let tbc7 = 0
let vce_tran = tce1
let vbc_tran = tbc1
foreach k 2 3 4 5 6 7
  let vce_tran = vce_tran*(vce_tran ge tce$k) + tce$k*(tce$k gt vce_tran)
  let vbc_tran = vbc_tran*(vbc_tran ge tbc$k) + tbc$k*(tbc$k gt vbc_tran)
end
let vce_tran_all = vce_tran + 0*(tce1+tce2+tce3+tce4+tce5+tce6+tce7)
let vbc_tran_all = vbc_tran + 0*(tbc1+tbc2+tbc3+tbc4+tbc5+tbc6+tbc7)
let out = v(o2p)-v(o2n)
let swing = (vecmax(out)-vecmin(out))*1e3 + 0*vecmax(time)
set vce_tran_s = "$&vce_tran_all"
set vbc_tran_s = "$&vbc_tran_all"
set swing_s = "$&swing"

echo "ctle: bias generator start-up from a 1 us supply ramp"
tran 2n 4u
* A failed run leaves the 12.5 ns transient current, so the figures are kept only if time reached 4 us.
let tend = time[length(time)-1]
meas tran ir0_2us find i(vir0) at=2u
let ir0_2us_ua = ir0_2us*1e6
let last = length(time)-1
let ir0_end = i(vir0)[last]*1e6
let vbgr = v(xr.vbg)[last]
let ksr = v(xr.ks)[last]
if tend > 3.99e-6
  set ir0_2us_s = "$&ir0_2us_ua"
  set ir0_s = "$&ir0_end"
  set vbgr_s = "$&vbgr"
  set ksr_s = "$&ksr"
end

* take the worse of operating point and transient
* A figure that failed is blank or "failed", which makes these expressions invalid, so no pass is printed.
let peaking_db = ($g27_s) - ($gdc_s)
let vce_max_v = ($vce_op_s)*(($vce_op_s) ge ($vce_tran_s)) + ($vce_tran_s)*(($vce_tran_s) gt ($vce_op_s))
let vbc_max_v = ($vbc_op_s)*(($vbc_op_s) ge ($vbc_tran_s)) + ($vbc_tran_s)*(($vbc_tran_s) gt ($vbc_op_s))
set peak_s = "$&peaking_db"
set vce_s = "$&vce_max_v"
set vbc_s = "$&vbc_max_v"

echo "gain_dc_db = $gdc_s"
echo "gain_2g7_db = $g27_s"
echo "gain_4g_db = $g4_s"
echo "peaking_db = $peak_s"
echo "vce_max_v = $vce_s"
echo "vbc_max_v = $vbc_s"
echo "vce_op_v = $vce_op_s"
echo "vbc_op_v = $vbc_op_s"
echo "vce_tran_v = $vce_tran_s"
echo "vbc_tran_v = $vbc_tran_s"
echo "out_swing_mvppd = $swing_s"
echo "ctle1_power_mw = $p1_s"
echo "ctle2_power_mw = $p2_s"
echo "bias_gen_power_mw = $pb_s"
echo "ib0_ua = $ib0_s"
echo "ib1_ua = $ib1_s"
echo "ibias_pin_v = $vib_s"
echo "vterm_drop_v = $vterm_s"
echo "vccl_drop_v = $vccl_s"
echo "startup_ib_2us_ua = $ir0_2us_s"
echo "startup_ib_ua = $ir0_s"
echo "startup_vbg_v = $vbgr_s"
echo "startup_release_v = $ksr_s"
.endc

.end
