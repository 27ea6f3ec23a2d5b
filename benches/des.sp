* deserializer timing testbench

* Ramp the supplies from zero and start without an operating point, because
* the dynamic TSPC nodes leave the DC solution without a unique answer. The
* ramp also starts div_cmos from whatever state it powers up in.
VCC vcc 0 pwl(0 0 1n {vcc})
VDD vdd 0 pwl(0 0 1n {vdd})

* one supply a block group for power
VCCDMX vcc_dmx 0 pwl(0 0 1n {vcc})
VCCC2C vcc_c2c 0 pwl(0 0 1n {vcc})
VDDC2C vdd_c2c 0 pwl(0 0 1n {vdd})
VCCCK vcc_ck 0 pwl(0 0 1n {vcc})
VDDCK vdd_ck 0 pwl(0 0 1n {vdd})
VDDDES vdd_des 0 pwl(0 0 1n {vdd})
VDDDIV vdd_div 0 pwl(0 0 1n {vdd})

* bias currents that bias_gen would push
IB1 vcc ib1 100u
IB2 vcc ib2 100u
IB3 vcc ib3 100u
IB4 vcc ib4 100u
IB5 vcc ib5 100u
IB6 vcc ib6 100u
IB7 vcc ib7 100u

* CK2I and CK2Q, a quarter period apart
VCK2IP ck2ip_src vcc pulse(-0.25 0 1485p 30p 30p 340.37p 740.741p)
RCK2IP ck2ip_src ck2ip 200
VCK2IN ck2in_src vcc pulse(0 -0.25 1485p 30p 30p 340.37p 740.741p)
RCK2IN ck2in_src ck2in 200
VCK2QP ck2qp_src vcc pulse(-0.25 0 1670.19p 30p 30p 340.37p 740.741p)
RCK2QP ck2qp_src ck2qp 200
VCK2QN ck2qn_src vcc pulse(0 -0.25 1670.19p 30p 30p 340.37p 740.741p)
RCK2QN ck2qn_src ck2qn 200

* even and odd 2.7 Gb/s streams of one PRBS7 at 5.4 Gb/s
VEVP evp_src vcc pwl(0.0p -0.25 2040.6p -0.25 2070.6p 0 2410.9p 0 2440.9p -0.25 4262.8p -0.25
+ 4292.8p 0 5003.5p 0 5033.5p -0.25 6485.0p -0.25 6515.0p 0 6855.4p 0 6885.4p -0.25 7225.7p -0.25
+ 7255.7p 0 7596.1p 0 7626.1p -0.25 8707.2p -0.25 8737.2p 0 10188.7p 0 10218.7p -0.25 10929.4p -0.25
+ 10959.4p 0 11299.8p 0 11329.8p -0.25 12410.9p -0.25 12440.9p 0 12781.3p 0 12811.3p -0.25 13151.7p
+ -0.25 13181.7p 0 13892.4p 0 13922.4p -0.25 14633.1p -0.25 14663.1p 0 15744.3p 0 15774.3p -0.25
+ 16114.6p -0.25 16144.6p 0 16485.0p 0 16515.0p -0.25 16855.4p -0.25 16885.4p 0 17225.7p 0 17255.7p
+ -0.25 17966.5p -0.25 17996.5p 0 19818.3p 0 19848.3p -0.25 20188.7p -0.25 20218.7p 0 20559.1p 0
+ 20589.1p -0.25 22040.6p -0.25 22070.6p 0 23151.7p 0 23181.7p -0.25 24262.8p -0.25 24292.8p 0
+ 24633.1p 0 24663.1p -0.25 25373.9p -0.25 25403.9p 0 25744.3p 0 25774.3p -0.25 26485.0p -0.25
+ 26515.0p 0 27225.7p 0 27255.7p -0.25 27596.1p -0.25 27626.1p 0 28336.9p 0 28366.9p -0.25 28707.2p
+ -0.25 28737.2p 0 29077.6p 0 29107.6p -0.25 29448.0p -0.25 29478.0p 0 30188.7p 0 30218.7p -0.25
+ 30559.1p -0.25 30589.1p 0 32040.6p 0 32070.6p -0.25 32410.9p -0.25 32440.9p 0 33151.7p 0 33181.7p
+ -0.25 34262.8p -0.25 34292.8p 0 35003.5p 0 35033.5p -0.25 35373.9p -0.25 35403.9p 0 35744.3p 0
+ 35774.3p -0.25 36485.0p -0.25 36515.0p 0 36855.4p 0 36885.4p -0.25 37225.7p -0.25 37255.7p 0
+ 38336.8p 0 38366.8p -0.25 38707.2p -0.25 38737.2p 0 39818.3p 0 39848.3p -0.25 40559.1p -0.25
+ 40589.1p 0 41299.8p 0 41329.8p -0.25 42040.6p -0.25 42070.6p 0 42410.9p 0 42440.9p -0.25)
REVP evp_src evp 200
VEVN evn_src vcc pwl(0.0p 0 2040.6p 0 2070.6p -0.25 2410.9p -0.25 2440.9p 0 4262.8p 0 4292.8p -0.25
+ 5003.5p -0.25 5033.5p 0 6485.0p 0 6515.0p -0.25 6855.4p -0.25 6885.4p 0 7225.7p 0 7255.7p -0.25
+ 7596.1p -0.25 7626.1p 0 8707.2p 0 8737.2p -0.25 10188.7p -0.25 10218.7p 0 10929.4p 0 10959.4p
+ -0.25 11299.8p -0.25 11329.8p 0 12410.9p 0 12440.9p -0.25 12781.3p -0.25 12811.3p 0 13151.7p 0
+ 13181.7p -0.25 13892.4p -0.25 13922.4p 0 14633.1p 0 14663.1p -0.25 15744.3p -0.25 15774.3p 0
+ 16114.6p 0 16144.6p -0.25 16485.0p -0.25 16515.0p 0 16855.4p 0 16885.4p -0.25 17225.7p -0.25
+ 17255.7p 0 17966.5p 0 17996.5p -0.25 19818.3p -0.25 19848.3p 0 20188.7p 0 20218.7p -0.25 20559.1p
+ -0.25 20589.1p 0 22040.6p 0 22070.6p -0.25 23151.7p -0.25 23181.7p 0 24262.8p 0 24292.8p -0.25
+ 24633.1p -0.25 24663.1p 0 25373.9p 0 25403.9p -0.25 25744.3p -0.25 25774.3p 0 26485.0p 0 26515.0p
+ -0.25 27225.7p -0.25 27255.7p 0 27596.1p 0 27626.1p -0.25 28336.9p -0.25 28366.9p 0 28707.2p 0
+ 28737.2p -0.25 29077.6p -0.25 29107.6p 0 29448.0p 0 29478.0p -0.25 30188.7p -0.25 30218.7p 0
+ 30559.1p 0 30589.1p -0.25 32040.6p -0.25 32070.6p 0 32410.9p 0 32440.9p -0.25 33151.7p -0.25
+ 33181.7p 0 34262.8p 0 34292.8p -0.25 35003.5p -0.25 35033.5p 0 35373.9p 0 35403.9p -0.25 35744.3p
+ -0.25 35774.3p 0 36485.0p 0 36515.0p -0.25 36855.4p -0.25 36885.4p 0 37225.7p 0 37255.7p -0.25
+ 38336.8p -0.25 38366.8p 0 38707.2p 0 38737.2p -0.25 39818.3p -0.25 39848.3p 0 40559.1p 0 40589.1p
+ -0.25 41299.8p -0.25 41329.8p 0 42040.6p 0 42070.6p -0.25 42410.9p -0.25 42440.9p 0)
REVN evn_src evn 200
VODP odp_src vcc pwl(0.0p -0.25 744.3p -0.25 774.3p 0 1114.6p 0 1144.6p -0.25 1855.4p -0.25 1885.4p
+ 0 2225.7p 0 2255.7p -0.25 2966.5p -0.25 2996.5p 0 3707.2p 0 3737.2p -0.25 4077.6p -0.25 4107.6p 0
+ 4818.3p 0 4848.3p -0.25 5188.7p -0.25 5218.7p 0 5559.1p 0 5589.1p -0.25 5929.4p -0.25 5959.4p 0
+ 6670.2p 0 6700.2p -0.25 7040.6p -0.25 7070.6p 0 8522.0p 0 8552.0p -0.25 8892.4p -0.25 8922.4p 0
+ 9633.1p 0 9663.1p -0.25 10744.3p -0.25 10774.3p 0 11485.0p 0 11515.0p -0.25 11855.4p -0.25
+ 11885.4p 0 12225.7p 0 12255.7p -0.25 12966.5p -0.25 12996.5p 0 13336.9p 0 13366.9p -0.25 13707.2p
+ -0.25 13737.2p 0 14818.3p 0 14848.3p -0.25 15188.7p -0.25 15218.7p 0 16299.8p 0 16329.8p -0.25
+ 17040.6p -0.25 17070.6p 0 17781.3p 0 17811.3p -0.25 18522.0p -0.25 18552.0p 0 18892.4p 0 18922.4p
+ -0.25 19262.8p -0.25 19292.8p 0 19633.1p 0 19663.1p -0.25 20003.5p -0.25 20033.5p 0 20373.9p 0
+ 20403.9p -0.25 20744.3p -0.25 20774.3p 0 23336.9p 0 23366.9p -0.25 25559.1p -0.25 25589.1p 0
+ 25929.4p 0 25959.4p -0.25 27781.3p -0.25 27811.3p 0 28522.0p 0 28552.0p -0.25 30003.5p -0.25
+ 30033.5p 0 30373.9p 0 30403.9p -0.25 30744.3p -0.25 30774.3p 0 31114.6p 0 31144.6p -0.25 32225.7p
+ -0.25 32255.7p 0 33707.2p 0 33737.2p -0.25 34448.0p -0.25 34478.0p 0 34818.3p 0 34848.3p -0.25
+ 35929.4p -0.25 35959.4p 0 36299.8p 0 36329.8p -0.25 36670.2p -0.25 36700.2p 0 37410.9p 0 37440.9p
+ -0.25 38151.7p -0.25 38181.7p 0 39262.8p 0 39292.8p -0.25 39633.1p -0.25 39663.1p 0 40003.5p 0
+ 40033.5p -0.25 40373.9p -0.25 40403.9p 0 40744.3p 0 40774.3p -0.25 41485.0p -0.25 41515.0p 0)
RODP odp_src odp 200
VODN odn_src vcc pwl(0.0p 0 744.3p 0 774.3p -0.25 1114.6p -0.25 1144.6p 0 1855.4p 0 1885.4p -0.25
+ 2225.7p -0.25 2255.7p 0 2966.5p 0 2996.5p -0.25 3707.2p -0.25 3737.2p 0 4077.6p 0 4107.6p -0.25
+ 4818.3p -0.25 4848.3p 0 5188.7p 0 5218.7p -0.25 5559.1p -0.25 5589.1p 0 5929.4p 0 5959.4p -0.25
+ 6670.2p -0.25 6700.2p 0 7040.6p 0 7070.6p -0.25 8522.0p -0.25 8552.0p 0 8892.4p 0 8922.4p -0.25
+ 9633.1p -0.25 9663.1p 0 10744.3p 0 10774.3p -0.25 11485.0p -0.25 11515.0p 0 11855.4p 0 11885.4p
+ -0.25 12225.7p -0.25 12255.7p 0 12966.5p 0 12996.5p -0.25 13336.9p -0.25 13366.9p 0 13707.2p 0
+ 13737.2p -0.25 14818.3p -0.25 14848.3p 0 15188.7p 0 15218.7p -0.25 16299.8p -0.25 16329.8p 0
+ 17040.6p 0 17070.6p -0.25 17781.3p -0.25 17811.3p 0 18522.0p 0 18552.0p -0.25 18892.4p -0.25
+ 18922.4p 0 19262.8p 0 19292.8p -0.25 19633.1p -0.25 19663.1p 0 20003.5p 0 20033.5p -0.25 20373.9p
+ -0.25 20403.9p 0 20744.3p 0 20774.3p -0.25 23336.9p -0.25 23366.9p 0 25559.1p 0 25589.1p -0.25
+ 25929.4p -0.25 25959.4p 0 27781.3p 0 27811.3p -0.25 28522.0p -0.25 28552.0p 0 30003.5p 0 30033.5p
+ -0.25 30373.9p -0.25 30403.9p 0 30744.3p 0 30774.3p -0.25 31114.6p -0.25 31144.6p 0 32225.7p 0
+ 32255.7p -0.25 33707.2p -0.25 33737.2p 0 34448.0p 0 34478.0p -0.25 34818.3p -0.25 34848.3p 0
+ 35929.4p 0 35959.4p -0.25 36299.8p -0.25 36329.8p 0 36670.2p 0 36700.2p -0.25 37410.9p -0.25
+ 37440.9p 0 38151.7p 0 38181.7p -0.25 39262.8p -0.25 39292.8p 0 39633.1p 0 39663.1p -0.25 40003.5p
+ -0.25 40033.5p 0 40373.9p 0 40403.9p -0.25 40744.3p -0.25 40774.3p 0 41485.0p 0 41515.0p -0.25)
RODN odn_src odn 200

* blocks above the listed cells
.include circuits/demux_cml.sp
.include circuits/des_1to5.sp
.include circuits/div_cmos.sp

* demultiplexers
XDMI evp evn ck2ip ck2in qeap qean qebp qebn ib1 vcc_dmx 0 demux_cml
XDMQ odp odn ck2qp ck2qn qoap qoan qobp qobn ib2 vcc_dmx 0 demux_cml

* crossings to CMOS, clock on the CK2I edge opposite the demultiplexer launch
XC2C0 qeap qean d0 ib3 vcc_c2c vdd_c2c 0 cml2cmos
XC2C1 qebp qebn d1 ib4 vcc_c2c vdd_c2c 0 cml2cmos
XC2C2 qoap qoan d2 ib5 vcc_c2c vdd_c2c 0 cml2cmos
XC2C3 qobp qobn d3 ib6 vcc_c2c vdd_c2c 0 cml2cmos
XC2CK ck2in ck2ip ck2 ib7 vcc_ck vdd_ck 0 cml2cmos

* deserializers and divider at 5.4 Gb/s
XDES0 d0 ck2 wclk q0_4 q0_3 q0_2 q0_1 q0_0 vdd_des 0 des_1to5
XDES1 d1 ck2 wclk q1_4 q1_3 q1_2 q1_1 q1_0 vdd_des 0 des_1to5
XDES2 d2 ck2 wclk q2_4 q2_3 q2_2 q2_1 q2_0 vdd_des 0 des_1to5
XDES3 d3 ck2 wclk q3_4 q3_3 q3_2 q3_1 q3_0 vdd_des 0 des_1to5
XDIV ck2 rate1 rate0 wclk rclk divclk vdd_div 0 div_cmos
VRATE1 rate1 0 {vdd}
VRATE0 rate0 0 0

* logic input pins on every output
XCL00 q0_0 0 cparasitic c=2f
XCL01 q0_1 0 cparasitic c=2f
XCL02 q0_2 0 cparasitic c=2f
XCL03 q0_3 0 cparasitic c=2f
XCL04 q0_4 0 cparasitic c=2f
XCL10 q1_0 0 cparasitic c=2f
XCL11 q1_1 0 cparasitic c=2f
XCL12 q1_2 0 cparasitic c=2f
XCL13 q1_3 0 cparasitic c=2f
XCL14 q1_4 0 cparasitic c=2f
XCL20 q2_0 0 cparasitic c=2f
XCL21 q2_1 0 cparasitic c=2f
XCL22 q2_2 0 cparasitic c=2f
XCL23 q2_3 0 cparasitic c=2f
XCL24 q2_4 0 cparasitic c=2f
XCL30 q3_0 0 cparasitic c=2f
XCL31 q3_1 0 cparasitic c=2f
XCL32 q3_2 0 cparasitic c=2f
XCL33 q3_3 0 cparasitic c=2f
XCL34 q3_4 0 cparasitic c=2f
XCLW wclk 0 cparasitic c=2f
XCLR rclk 0 cparasitic c=2f
XCLD divclk 0 cparasitic c=2f

* keep only what the checks read
.save v(vdd) v(vcc) v(ck2) v(wclk) v(d0) v(xdes0.ck_shift) v(xdes0.ck_load) v(xdes0.s0) v(xdes0.s1)
+ v(xdes0.s2) v(xdes0.s3) v(xdes0.s4) v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(d1)
+ v(xdes1.ck_shift) v(xdes1.ck_load) v(xdes1.s0) v(xdes1.s1) v(xdes1.s2) v(xdes1.s3) v(xdes1.s4)
+ v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(d2) v(xdes2.ck_shift) v(xdes2.ck_load) v(xdes2.s0)
+ v(xdes2.s1) v(xdes2.s2) v(xdes2.s3) v(xdes2.s4) v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(d3)
+ v(xdes3.ck_shift) v(xdes3.ck_load) v(xdes3.s0) v(xdes3.s1) v(xdes3.s2) v(xdes3.s3) v(xdes3.s4)
+ v(q3_0) v(q3_1) v(q3_2) v(q3_3) v(q3_4) i(vccdmx) i(vccc2c) i(vddc2c) i(vccck) i(vddck) i(vdddes)
+ i(vdddiv)

.control
set noaskquit
echo "des: transient to 29.22 ns"
tran 5p 29218.5p uic
rusage time
let tck = 7.407407e-10
let tword = 5*tck
let t0 = 8.5000e-09
let t1 = 2.8219e-08
let t1shift = t1 - tck
let t1load = t1 - tword
let half = v(vdd)[length(v(vdd))-1]/2
let failures = 0

* time every D transition against the shift edges around it
echo "des: shift edge timing"
let shift_setup = 1
let shift_hold = 1
foreach i 0 1 2 3
  let count = 0
  let tfrom = t0
  while tfrom lt t1
    let tx = -1
    meas tran tx when v(d$i)=$&half cross=1 from=$&tfrom
    if tx lt 0
      break
    end
    if tx gt t1shift
      break
    end
    let tn = -1
    let tp = -1
    let tb = tx - tck
    meas tran tn when v(xdes{$i}.ck_shift)=$&half rise=1 from=$&tx
    meas tran tp when v(xdes{$i}.ck_shift)=$&half rise=1 from=$&tb
    if tn lt 0
      let failures = failures + 1
    end
    if tp lt 0
      let failures = failures + 1
    end
    if tp gt tx
      let failures = failures + 1
    end
    if tn - tx lt shift_setup
      let shift_setup = tn - tx
    end
    if tx - tp lt shift_hold
      let shift_hold = tx - tp
    end
    let count = count + 1
    let tfrom = tx + 1e-12
  end
  echo "des: stream $i has $&count transitions"
  if count lt 5
    let failures = failures + 1
  end
end

* time every shift register output against the load edges around it
echo "des: parallel load timing"
let load_setup = 1
let load_hold = 1
foreach i 0 1 2 3
  foreach b 0 1 2 3 4
    let tfrom = t0
    while tfrom lt t1
      let tx = -1
      meas tran tx when v(xdes{$i}.s{$b})=$&half cross=1 from=$&tfrom
      if tx lt 0
        break
      end
      if tx gt t1load
        break
      end
      let tn = -1
      let tp = -1
      let tb = tx - tword
      meas tran tn when v(xdes{$i}.ck_load)=$&half rise=1 from=$&tx
      meas tran tp when v(xdes{$i}.ck_load)=$&half rise=1 from=$&tb
      if tn lt 0
        let failures = failures + 1
      end
      if tp lt 0
        let failures = failures + 1
      end
      if tn - tx lt load_setup
        let load_setup = tn - tx
      end
      if tx - tp lt load_hold
        let load_hold = tx - tp
      end
      let tfrom = tx + 1e-12
    end
  end
end

* sample the words after each load
echo "des: sampling 5 words"
let index = 0
while index lt 500
  let bit$&index = -1
  let index = index + 1
end
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
let npattern = length(pattern)
let tfrom = t0
let word = 0
while word lt 5
  let tw = -1
  meas tran tw when v(wclk)=$&half rise=1 from=$&tfrom
  if tw lt 0
    let failures = failures + 1
    break
  end
  let ts = tw + 1.5e-9
  foreach i 0 1 2 3
    foreach b 0 1 2 3 4
      let qv = -1
      meas tran qv find v(q{$i}_{$b}) at=$&ts
      if qv lt -0.5
        let failures = failures + 1
      end
      let index = 100*word + 10*$i + $b
      let bit$&index = qv gt half
    end
  end
  let word = word + 1
  let tfrom = tw + 1e-12
end

* find each stream's bit offset, Q_b of word n = pattern[offset + 20 n - 4 b]
* Start the search at offset 50, so that every compared bit was sent after
* 4.5 ns, once the supplies and the bias have settled.
echo "des: checking bits"
let bits_wrong = 0
foreach i 0 1 2 3
  let best = 1000
  let bestoffset = -1
  let offset = 50
  while offset + 80 lt npattern
    let wrong = 0
    let word = 0
    while word lt 5
      foreach b 0 1 2 3 4
        let index = 100*word + 10*$i + $b
        let position = offset + 20*word - 4*$b
        let wrong = wrong + abs(bit$&index - pattern[position])
      end
      let word = word + 1
    end
    if wrong lt best
      let best = wrong
      let bestoffset = offset
    end
    let offset = offset + 1
  end
  let offset$i = bestoffset
  echo "des: stream $i offset $&bestoffset bits wrong $&best"
  let bits_wrong = bits_wrong + best
end

* each stream must carry its own serial phase
let phase0 = offset0 - 4*floor(offset0/4)
let phase1 = offset1 - 4*floor(offset1/4)
let phase2 = offset2 - 4*floor(offset2/4)
let phase3 = offset3 - 4*floor(offset3/4)
let clash = (phase0 eq phase1) + (phase0 eq phase2) + (phase0 eq phase3)
let clash = clash + (phase1 eq phase2) + (phase1 eq phase3) + (phase2 eq phase3)
if clash gt 0
  echo "des: ERROR two streams carry the same serial phase"
  let bits_wrong = bits_wrong + 100
end

* average power per instance
meas tran ivccdmx avg i(vccdmx) from=$&t0 to=$&t1
meas tran ivccc2c avg i(vccc2c) from=$&t0 to=$&t1
meas tran ivddc2c avg i(vddc2c) from=$&t0 to=$&t1
meas tran ivccck avg i(vccck) from=$&t0 to=$&t1
meas tran ivddck avg i(vddck) from=$&t0 to=$&t1
meas tran ivdddes avg i(vdddes) from=$&t0 to=$&t1
meas tran ivdddiv avg i(vdddiv) from=$&t0 to=$&t1
let vccv = v(vcc)[length(v(vcc))-1]
let vddv = v(vdd)[length(v(vdd))-1]
let p_demux_uw = -1e6*ivccdmx*vccv/2
let p_cml2cmos_data_uw = -1e6*(ivccc2c*vccv + ivddc2c*vddv)/4
let p_cml2cmos_clock_uw = -1e6*(ivccck*vccv + ivddck*vddv)
let p_des_1to5_uw = -1e6*ivdddes*vddv/4
let p_div_cmos_uw = -1e6*ivdddiv*vddv

* report
echo "des: raw margins $&shift_setup $&shift_hold $&load_setup $&load_hold s"
if failures gt 0
  echo "des: ERROR $&failures measurements failed"
  let bits_wrong = bits_wrong + 1000
  let shift_setup = -1
  let shift_hold = -1
  let load_setup = -1
  let load_hold = -1
end
let shift_setup_ps = 1e12*shift_setup
let shift_hold_ps = 1e12*shift_hold
let load_setup_ps = 1e12*load_setup
let load_hold_ps = 1e12*load_hold
print shift_setup_ps shift_hold_ps load_setup_ps load_hold_ps bits_wrong
print p_demux_uw p_cml2cmos_data_uw p_cml2cmos_clock_uw p_des_1to5_uw p_div_cmos_uw
.endc
.end
