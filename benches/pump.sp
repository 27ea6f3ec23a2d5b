Phase pump enable step and current code

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* bias from the lane's generator
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen

* control levels from the logic, through its output resistance
.param icp2=0 icp1=0 icp0=1 code2=0 code1=0 code0=0
VICP2 icp2_drive 0 {icp2*vdd}
RICP2 icp2_drive icp2 1k
VICP1 icp1_drive 0 {icp1*vdd}
RICP1 icp1_drive icp1 1k
VICP0 icp0_drive 0 {icp0*vdd}
RICP0 icp0_drive icp0 1k
VCODE2 code2_drive 0 {code2*vdd}
RCODE2 code2_drive code2 1k
VCODE1 code1_drive 0 {code1*vdd}
RCODE1 code1_drive code1 1k
VCODE0 code0_drive 0 {code0*vdd}
RCODE0 code0_drive code0 1k

* EN rises at 2 ns with a 100 ps logic edge
VEN en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
REN en_drive en 1k
VOFF off_drive 0 0
ROFF off_drive pfd_en 1k
VON on_drive 0 {vdd}
RON on_drive on 1k

* X and Y at lock, 1.35 GHz
* They come from an XOR load (2.3 kOhm / 8) through the detector's output followers, with
* X one UI wide and ending where the two-UI Y pulse starts.
VXIP xip_src 0 pulse({vcc-0.25} {vcc} 0.5n 20p 20p 165.19p 740.741p)
RXIP xip_src xip 287
VXIN xin_src 0 pulse({vcc} {vcc-0.25} 0.5n 20p 20p 165.19p 740.741p)
RXIN xin_src xin 287
VYIP yip_src 0 pulse({vcc-0.25} {vcc} 685.19p 20p 20p 350.37p 740.741p)
RYIP yip_src yip 287
VYIN yin_src 0 pulse({vcc} {vcc-0.25} 685.19p 20p 20p 350.37p 740.741p)
RYIN yin_src yin 287

* X and Y held for the current code, X low and Y high
VXHP xhp_src 0 {vcc-0.25}
RXHP xhp_src xhip 287
VXHN xhn_src 0 {vcc}
RXHN xhn_src xhin 287
VYHP yhp_src 0 {vcc}
RYHP yhp_src yhip 287
VYHN yhn_src 0 {vcc-0.25}
RYHN yhn_src yhin 287

* detector output followers, as in pd_hogge
XQXP vcc xip xp 0 npn13G2 Nx=1
XQXN vcc xin xn 0 npn13G2 Nx=1
XQYP vcc yip yp 0 npn13G2 Nx=1
XQYN vcc yin yn 0 npn13G2 Nx=1
XQXHP vcc xhip xhp 0 npn13G2 Nx=1
XQXHN vcc xhin xhn 0 npn13G2 Nx=1
XQYHP vcc yhip yhp 0 npn13G2 Nx=1
XQYHN vcc yhin yhn 0 npn13G2 Nx=1
XRXP xp sxp 0 rppd w=0.5u l=15.5u b=0 m=2
XRXN xn sxn 0 rppd w=0.5u l=15.5u b=0 m=2
XRYP yp syp 0 rppd w=0.5u l=15.5u b=0 m=2
XRYN yn syn 0 rppd w=0.5u l=15.5u b=0 m=2
XRXHP xhp sxhp 0 rppd w=0.5u l=15.5u b=0 m=2
XRXHN xhn sxhn 0 rppd w=0.5u l=15.5u b=0 m=2
XRYHP yhp syhp 0 rppd w=0.5u l=15.5u b=0 m=2
XRYHN yhn syhn 0 rppd w=0.5u l=15.5u b=0 m=2
XMFD ib2 ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XMXP sxp ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMXN sxn ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYP syp ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYN syn ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMXHP sxhp ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMXHN sxhn ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYHP syhp ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XMYHN syhn ib2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=2
XCXP xp 0 cparasitic c=20f
XCXN xn 0 cparasitic c=20f
XCYP yp 0 cparasitic c=20f
XCYN yn 0 cparasitic c=20f

* pump on the lane's filter, with the frequency pump held off beside it
XCP xp xn yp yn en icp2 icp1 icp0 ib0 vctl vcc vdd 0 cp_hogge
XCPF 0 0 pfd_en ib3 vctl vdd 0 cp_pfd
XFILTER vctl 0 vdd 0 loop_filter
.ic v(vctl)=0.6 v(xfilter.zero)=0.6

* A gmin of 1e-10 S lets the operating point leave bias_gen's self-heating nodes, which go to
* NaN on the default path at ss_hot with the shorter collector mirror.
.option gmin=1e-10

* pump for the code, output held at mid range
XCODE xhp xhn yhp yhn on code2 code1 code0 ib1 hold vcc vdd 0 cp_hogge
VHOLD hold 0 0.6

.control
set noaskquit

* measure I at each code, X low and Y high
set currents = ( )
let code = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  set code_s = "$&code"
  reset
  op
  let current = -i(vhold) * 1e6
  set currents = ( $currents $&current )
  echo pump: code $code_s, I $&current uA
  let code = $code_s + 1
end

* enable at the default code
tran 4p 40n 0 4p
let pre = -1
let post = -1
let low = -1
let high = -1
meas tran pre avg v(vctl) from=0.5n to=1.9n
meas tran post avg v(vctl) from=20n to=40n
meas tran low min v(vctl) from=2n to=40n
meas tran high max v(vctl) from=2n to=40n
if pre < 0 or post < 0 or low < 0 or high < 0
  echo pump: failed: a VCTL measurement did not run
  quit 1
end
let step_mv = (post - pre) * 1000
let vctl_step_mv = abs(step_mv)
let kick_down = (pre - low) * 1000
let kick_up = (high - pre) * 1000
let vctl_kick_mv = kick_down
if kick_up > kick_down
  let vctl_kick_mv = kick_up
end
echo pump: VCTL before enable $&pre V, after $&post V, step $&step_mv mV

echo "vctl_step_mv = $&vctl_step_mv"
echo "vctl_kick_mv = $&vctl_kick_mv"
echo "vctl_v = $&post"
echo "icp_ua_code0 = $currents[1]"
echo "icp_ua_code1 = $currents[2]"
echo "icp_ua_code2 = $currents[3]"
echo "icp_ua_code3 = $currents[4]"
echo "icp_ua_code4 = $currents[5]"
echo "icp_ua_code5 = $currents[6]"
echo "icp_ua_code6 = $currents[7]"
echo "icp_ua_code7 = $currents[8]"
.endc

.end
