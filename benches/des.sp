* deserializer chain timing testbench

* supplies, one a block group for power
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VCCFE vcc_fe 0 {vcc}
VCCDMX vcc_dmx 0 {vcc}
VCCC2C vcc_c2c 0 {vcc}
VDDC2C vdd_c2c 0 {vdd}
VCCCK vcc_ck 0 {vcc}
VDDCK vdd_ck 0 {vdd}
VDDDES vdd_des 0 {vdd}
VDDDIV vdd_div 0 {vdd}

* detector, divider, demultiplexers and crossings
.include benches/des_front.sp
.include circuits/des_1to5.sp
.include circuits/div_cmos.sp

* deserializers and divider at 5.4 Gb/s, DES bits as in the lane
Xdesea sea ck2 wclk des4 des3 des2 des1 des0 vdd_des 0 des_1to5
Xdesoa soa ck2 wclk des9 des8 des7 des6 des5 vdd_des 0 des_1to5
Xdeseb seb ck2 wclk des14 des13 des12 des11 des10 vdd_des 0 des_1to5
Xdesob sob ck2 wclk des19 des18 des17 des16 des15 vdd_des 0 des_1to5
Xdivcmos ck2 rate1 rate0 wclk rclk divclk vdd_div 0 div_cmos
VRATE1 rate1 0 {vdd}
VRATE0 rate0 0 0

* logic input pins and wires, as in the lane
XCLwclk wclk 0 cparasitic c=20f
XCLrclk rclk 0 cparasitic c=10f
XCLdivclk divclk 0 cparasitic c=5f
XCLdes0 des0 0 cparasitic c=2f
XCLdes1 des1 0 cparasitic c=2f
XCLdes2 des2 0 cparasitic c=2f
XCLdes3 des3 0 cparasitic c=2f
XCLdes4 des4 0 cparasitic c=2f
XCLdes5 des5 0 cparasitic c=2f
XCLdes6 des6 0 cparasitic c=2f
XCLdes7 des7 0 cparasitic c=2f
XCLdes8 des8 0 cparasitic c=2f
XCLdes9 des9 0 cparasitic c=2f
XCLdes10 des10 0 cparasitic c=2f
XCLdes11 des11 0 cparasitic c=2f
XCLdes12 des12 0 cparasitic c=2f
XCLdes13 des13 0 cparasitic c=2f
XCLdes14 des14 0 cparasitic c=2f
XCLdes15 des15 0 cparasitic c=2f
XCLdes16 des16 0 cparasitic c=2f
XCLdes17 des17 0 cparasitic c=2f
XCLdes18 des18 0 cparasitic c=2f
XCLdes19 des19 0 cparasitic c=2f

* The lane's operating point converges with this shunt, the TSPC nodes included.
.option rshunt=1e8

* keep only what the checks read
.save v(vdd) v(vcc) v(ringp) v(ringn) v(dp) v(dn) v(ckp) v(ckn) v(q0p) v(q0n) v(q1p) v(q1n)
+ v(xdemuxeven.xa1.ckpl) v(xdemuxeven.xa1.cknl) v(xdemuxeven.xb1.ckpl) v(xdemuxeven.xb1.cknl)
+ v(xdemuxodd.xa1.ckpl) v(xdemuxodd.xa1.cknl) v(xdemuxodd.xb1.ckpl) v(xdemuxodd.xb1.cknl)
+ v(ck2) v(wclk) v(sea) v(soa) v(seb) v(sob)
+ v(xdesea.ck_shift) v(xdesoa.ck_shift) v(xdeseb.ck_shift) v(xdesob.ck_shift)
+ v(xdesea.ck_load) v(xdesoa.ck_load) v(xdeseb.ck_load) v(xdesob.ck_load)
+ v(xdesea.s0) v(xdesea.s1) v(xdesea.s2) v(xdesea.s3) v(xdesea.s4)
+ v(xdesoa.s0) v(xdesoa.s1) v(xdesoa.s2) v(xdesoa.s3) v(xdesoa.s4)
+ v(xdeseb.s0) v(xdeseb.s1) v(xdeseb.s2) v(xdeseb.s3) v(xdeseb.s4)
+ v(xdesob.s0) v(xdesob.s1) v(xdesob.s2) v(xdesob.s3) v(xdesob.s4)
+ v(des0) v(des1) v(des2) v(des3) v(des4) v(des5) v(des6) v(des7) v(des8) v(des9) v(des10)
+ v(des11) v(des12) v(des13) v(des14) v(des15) v(des16) v(des17) v(des18) v(des19)
+ i(vccdmx) i(vccc2c) i(vddc2c) i(vccck) i(vddck) i(vdddes) i(vdddiv)

.control
set noaskquit
echo "des: transient to 17.5 ns"
tran 5p 17.5n
rusage time
let ui = 1/5.4e9
let tck2 = 4*ui
let tword = 20*ui
let t0 = 3.5e-9
let t1 = 17e-9
let half = v(vdd)[length(v(vdd))-1]/2
let failures = 0

* differential signals
let dd = v(dp) - v(dn)
let ck = v(ckp) - v(ckn)
let d_even = v(q0p) - v(q0n)
let d_odd = v(q1p) - v(q1n)

* place every data crossing at the detector against the CK edges around it
echo "des: data against CK at the detector"
let align = 1
let count = 0
let tfrom = t0
while tfrom lt t1
  let tx = -1
  meas tran tx when dd=0 cross=1 from=$&tfrom
  if tx lt 0
    break
  end
  if tx gt t1
    break
  end
  let tn = -1
  let tp = -1
  let tb = tx - ui
  meas tran tn when ck=0 cross=1 from=$&tx
  meas tran tp when ck=0 cross=LAST from=$&tb to=$&tx
  if tn lt 0 or tp lt 0
    let failures = failures + 1
  end
  if tn - tx lt align
    let align = tn - tx
  end
  if tx - tp lt align
    let align = tx - tp
  end
  let count = count + 1
  let tfrom = tx + 1e-12
end
let clock_to_data_ui = align/ui
echo "des: $&count data crossings, nearest CK edge $&clock_to_data_ui UI away"
if count lt 20
  let failures = failures + 1
end
if clock_to_data_ui lt 0.3
  echo "des: ERROR the data is not centred between CK edges"
  let failures = failures + 1
end

* Time each stream at the sampling latch's data pins against the latch's own clock after its
* emitter followers, where the latch closes. A closes on the CK2 rising edge and B on the falling
* edge. Setup is the last stream change within one CK2 period before the close, hold the first one
* within a period after it.
foreach s even odd
  foreach l a b
    let clock = v(xdemux{$s}.x{$l}1.ckpl) - v(xdemux{$s}.x{$l}1.cknl)
    let setup = 1
    let hold = 1
    let nsetup = 0
    let nhold = 0
    let tfrom = t0
    while tfrom lt t1
      let te = -1
      meas tran te when clock=0 fall=1 from=$&tfrom
      if te lt 0
        break
      end
      if te gt t1
        break
      end
      let tl = -1
      let tn = -1
      let tb = te - tck2
      let ta = te + tck2
      meas tran tl when d_{$s}=0 cross=LAST from=$&tb to=$&te
      meas tran tn when d_{$s}=0 cross=1 from=$&te to=$&ta
      if tl gt 0
        if te - tl lt setup
          let setup = te - tl
        end
        let nsetup = nsetup + 1
      end
      if tn gt 0
        if tn - te lt hold
          let hold = tn - te
        end
        let nhold = nhold + 1
      end
      let tfrom = te + 1e-12
    end
    if nsetup lt 5 or nhold lt 5
      echo "des: ERROR $s sampler $l timed $&nsetup setups and $&nhold holds"
      let failures = failures + 1
    end
    let {$s}_{$l}_setup = setup
    let {$s}_{$l}_hold = hold
    echo "des: $s sampler $l, $&nsetup setups and $&nhold holds"
  end
end

* time every D transition against the shift edges around it
echo "des: shift edge timing"
let shift_setup = 1
let shift_hold = 1
foreach n ea oa eb ob
  let count = 0
  let tfrom = t0
  while tfrom lt t1
    let tx = -1
    meas tran tx when v(s{$n})=$&half cross=1 from=$&tfrom
    if tx lt 0
      break
    end
    if tx gt t1 - tck2
      break
    end
    let tn = -1
    let tp = -1
    let tb = tx - tck2
    meas tran tn when v(xdes{$n}.ck_shift)=$&half rise=1 from=$&tx
    meas tran tp when v(xdes{$n}.ck_shift)=$&half rise=1 from=$&tb
    if tn lt 0 or tp lt 0 or tp gt tx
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
  echo "des: stream s$n has $&count transitions"
  if count lt 5
    let failures = failures + 1
  end
end

* time every shift register output against the load edges around it
echo "des: parallel load timing"
let load_setup = 1
let load_hold = 1
let loads = 0
foreach n ea oa eb ob
  foreach b 0 1 2 3 4
    let tfrom = t0
    while tfrom lt t1
      let tx = -1
      meas tran tx when v(xdes{$n}.s{$b})=$&half cross=1 from=$&tfrom
      if tx lt 0
        break
      end
      if tx gt t1 - tword
        break
      end
      let tn = -1
      let tp = -1
      let tb = tx - tword
      meas tran tn when v(xdes{$n}.ck_load)=$&half rise=1 from=$&tx
      meas tran tp when v(xdes{$n}.ck_load)=$&half rise=1 from=$&tb
      if tn lt 0 or tp lt 0 or tp gt tx
        let failures = failures + 1
      end
      if tn - tx lt load_setup
        let load_setup = tn - tx
      end
      if tx - tp lt load_hold
        let load_hold = tx - tp
      end
      let loads = loads + 1
      let tfrom = tx + 1e-12
    end
  end
end
echo "des: $&loads shift register changes timed against the load"
if loads lt 40
  let failures = failures + 1
end

* sample the words after each load
* Skip the words that hold bits sent while the divider and demultiplexers start.
echo "des: sampling 3 words"
let nwords = 3
let index = 0
while index lt 20*nwords
  let bit$&index = -1
  let index = index + 1
end

* PRBS7 as sent, from the all-ones seed
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let npattern = length(pattern)
let tfrom = 4.5e-9
let word = 0
while word lt nwords
  let tw = -1
  meas tran tw when v(wclk)=$&half rise=1 from=$&tfrom
  if tw lt 0
    let failures = failures + 1
    break
  end
  let ts = tw + 1.5e-9
  let bit = 0
  while bit lt 20
    let qv = -1
    meas tran qv find v(des$&bit) at=$&ts
    if qv lt -0.5
      let failures = failures + 1
    end
    let index = 20*word + bit
    let bit$&index = qv gt half
    let bit = bit + 1
  end
  let word = word + 1
  let tfrom = tw + 1e-12
end

* find each stream's bit offset: Q_b of word n is pattern[offset + 20 n - 4 b]
* Streams even A, odd A, even B and odd B hold DES 0 to 4, 5 to 9, 10 to 14 and 15 to 19.
echo "des: checking bits"
let bits_wrong = 0
let stream = 0
while stream lt 4
  let best = 1000
  let bestoffset = -1
  let offset = 16
  while offset + 20*(nwords - 1) lt npattern
    let wrong = 0
    let word = 0
    while word lt nwords
      let b = 0
      while b lt 5
        let index = 20*word + 5*stream + b
        let position = offset + 20*word - 4*b
        let wrong = wrong + abs(bit$&index - pattern[position])
        let b = b + 1
      end
      let word = word + 1
    end
    if wrong lt best
      let best = wrong
      let bestoffset = offset
    end
    let offset = offset + 1
  end
  let offset$&stream = bestoffset
  echo "des: stream $&stream offset $&bestoffset bits wrong $&best"
  let bits_wrong = bits_wrong + best
  let stream = stream + 1
end

* Each stream must carry its own serial phase, and all four must sit in one group of four.
let clash = 0
let low = offset0
let high = offset0
foreach k 1 2 3
  if offset$k lt low
    let low = offset$k
  end
  if offset$k gt high
    let high = offset$k
  end
end
let phase0 = offset0 - 4*floor(offset0/4)
let phase1 = offset1 - 4*floor(offset1/4)
let phase2 = offset2 - 4*floor(offset2/4)
let phase3 = offset3 - 4*floor(offset3/4)
let clash = clash + (phase0 eq phase1) + (phase0 eq phase2) + (phase0 eq phase3)
let clash = clash + (phase1 eq phase2) + (phase1 eq phase3) + (phase2 eq phase3)
if clash gt 0
  echo "des: ERROR the streams do not fill four consecutive serial phases"
  let bits_wrong = bits_wrong + 100
end

* list the DES bits in serial order, oldest first
let key = low - 16
echo "des: DES bits in serial order, oldest first"
while key le high
  foreach k 0 1 2 3
    let b = 0
    while b lt 5
      if offset$k - 4*b eq key
        let desbit = 5*$k + b
        echo "des: serial $&key DES $&desbit"
      end
      let b = b + 1
    end
  end
  let key = key + 1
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
if failures gt 0
  echo "des: ERROR $&failures measurements failed"
  let bits_wrong = bits_wrong + 1000
  let even_a_setup = -1
  let even_a_hold = -1
  let even_b_setup = -1
  let even_b_hold = -1
  let odd_a_setup = -1
  let odd_a_hold = -1
  let odd_b_setup = -1
  let odd_b_hold = -1
  let shift_setup = -1
  let shift_hold = -1
  let load_setup = -1
  let load_hold = -1
end
let demux_even_a_setup_ps = 1e12*even_a_setup
let demux_even_a_hold_ps = 1e12*even_a_hold
let demux_even_b_setup_ps = 1e12*even_b_setup
let demux_even_b_hold_ps = 1e12*even_b_hold
let demux_odd_a_setup_ps = 1e12*odd_a_setup
let demux_odd_a_hold_ps = 1e12*odd_a_hold
let demux_odd_b_setup_ps = 1e12*odd_b_setup
let demux_odd_b_hold_ps = 1e12*odd_b_hold
let demux_even_setup_ps = 1e12*even_a_setup
let demux_even_hold_ps = 1e12*even_a_hold
if even_b_setup lt even_a_setup
  let demux_even_setup_ps = 1e12*even_b_setup
end
if even_b_hold lt even_a_hold
  let demux_even_hold_ps = 1e12*even_b_hold
end
let demux_odd_setup_ps = 1e12*odd_a_setup
let demux_odd_hold_ps = 1e12*odd_a_hold
if odd_b_setup lt odd_a_setup
  let demux_odd_setup_ps = 1e12*odd_b_setup
end
if odd_b_hold lt odd_a_hold
  let demux_odd_hold_ps = 1e12*odd_b_hold
end
let shift_setup_ps = 1e12*shift_setup
let shift_hold_ps = 1e12*shift_hold
let load_setup_ps = 1e12*load_setup
let load_hold_ps = 1e12*load_hold
print clock_to_data_ui
print demux_even_a_setup_ps demux_even_a_hold_ps demux_even_b_setup_ps demux_even_b_hold_ps
print demux_odd_a_setup_ps demux_odd_a_hold_ps demux_odd_b_setup_ps demux_odd_b_hold_ps
print demux_even_setup_ps demux_even_hold_ps demux_odd_setup_ps demux_odd_hold_ps
print shift_setup_ps shift_hold_ps load_setup_ps load_hold_ps bits_wrong
print p_demux_uw p_cml2cmos_data_uw p_cml2cmos_clock_uw p_des_1to5_uw p_div_cmos_uw
.endc
.end
