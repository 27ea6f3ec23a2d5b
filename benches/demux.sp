* demultiplexer sampling testbench

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VCCFE vcc_fe 0 {vcc}
VCCDMX vcc_dmx 0 {vcc}
VCCC2C vcc_c2c 0 {vcc}
VDDC2C vdd_c2c 0 {vdd}
VCCCK vcc_ck 0 {vcc}
VDDCK vdd_ck 0 {vdd}

* detector, divider, demultiplexers and crossings
.include benches/des_front.sp

* shift flop D pins and the CK2 net's clock pins and wire, estimated
XCLea sea 0 cparasitic c=3f
XCLoa soa 0 cparasitic c=3f
XCLeb seb 0 cparasitic c=3f
XCLob sob 0 cparasitic c=3f
XCLck2 ck2 0 cparasitic c=40f

* keep only what the checks read
.save v(ringp) v(ringn) v(dp) v(dn) v(ckp) v(ckn) v(q0p) v(q0n) v(q1p) v(q1n)
+ v(xdemuxeven.xa1.ckpl) v(xdemuxeven.xa1.cknl) v(xdemuxeven.xb1.ckpl) v(xdemuxeven.xb1.cknl)
+ v(xdemuxodd.xa1.ckpl) v(xdemuxodd.xa1.cknl) v(xdemuxodd.xb1.ckpl) v(xdemuxodd.xb1.cknl)

.control
set noaskquit
echo "demux: transient to 9.5 ns"
tran 5p 9.5n
rusage time
let ui = 1/5.4e9
let tck2 = 4*ui
let t0 = 2e-9
let t1 = 9.5e-9 - tck2
let failures = 0

* differential signals
let dd = v(dp) - v(dn)
let ck = v(ckp) - v(ckn)
let ring = v(ringp) - v(ringn)
let d_even = v(q0p) - v(q0n)
let d_odd = v(q1p) - v(q1n)

* check the ring stand-in's swing
meas tran ring_peak max ring from=$&t0 to=$&t1
echo "demux: ring stand-in peak $&ring_peak V differential"

* place every data crossing at the detector against the CK edges around it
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
echo "demux: $&count data crossings, nearest CK edge $&clock_to_data_ui UI away"
if count lt 10
  let failures = failures + 1
end
if clock_to_data_ui lt 0.3
  echo "demux: ERROR the data is not centred between CK edges"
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
    echo "demux: $s sampler $l, $&nsetup setups and $&nhold holds"
    if nsetup lt 4 or nhold lt 4
      echo "demux: ERROR too few stream changes near the $s sampler's edges"
      let failures = failures + 1
    end
    let {$s}_{$l}_setup = setup
    let {$s}_{$l}_hold = hold
  end
end

* report, worst of A and B for each demultiplexer
if failures gt 0
  echo "demux: ERROR $&failures measurements failed"
  let even_a_setup = -1
  let even_a_hold = -1
  let even_b_setup = -1
  let even_b_hold = -1
  let odd_a_setup = -1
  let odd_a_hold = -1
  let odd_b_setup = -1
  let odd_b_hold = -1
end
let even_a_setup_ps = 1e12*even_a_setup
let even_a_hold_ps = 1e12*even_a_hold
let even_b_setup_ps = 1e12*even_b_setup
let even_b_hold_ps = 1e12*even_b_hold
let odd_a_setup_ps = 1e12*odd_a_setup
let odd_a_hold_ps = 1e12*odd_a_hold
let odd_b_setup_ps = 1e12*odd_b_setup
let odd_b_hold_ps = 1e12*odd_b_hold
let even_setup_ps = even_a_setup_ps
if even_b_setup_ps lt even_setup_ps
  let even_setup_ps = even_b_setup_ps
end
let even_hold_ps = even_a_hold_ps
if even_b_hold_ps lt even_hold_ps
  let even_hold_ps = even_b_hold_ps
end
let odd_setup_ps = odd_a_setup_ps
if odd_b_setup_ps lt odd_setup_ps
  let odd_setup_ps = odd_b_setup_ps
end
let odd_hold_ps = odd_a_hold_ps
if odd_b_hold_ps lt odd_hold_ps
  let odd_hold_ps = odd_b_hold_ps
end
print clock_to_data_ui
print even_a_setup_ps even_a_hold_ps even_b_setup_ps even_b_hold_ps
print odd_a_setup_ps odd_a_hold_ps odd_b_setup_ps odd_b_hold_ps
print even_setup_ps even_hold_ps odd_setup_ps odd_hold_ps
.endc
.end
