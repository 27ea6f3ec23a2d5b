Switched-load ring oscillator with the lane clock path

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* VCCL as bias_gen delivers it
VCCL vccl_drive 0 {vcc-1.2}
RCCL vccl_drive vccl 100

* bias currents, 100 uA into each block
IBVB 0 ib_bias 100u
IBCB 0 ib_clkbuf 100u
IBPD 0 ib_pd 100u
IBDV 0 ib_div 100u
IBDE 0 ib_even 100u
IBDO 0 ib_odd 100u
IBCC 0 ib_c2c 100u

* band select and control voltage from the logic and the filter
.param band2=1 band1=0 band0=0 vctl_set=0.6
VB2 band2_drive 0 {band2*vdd}
RB2 band2_drive band2 1k
VB1 band1_drive 0 {band1*vdd}
RB1 band1_drive band1 1k
VB0 band0_drive 0 {band0*vdd}
RB0 band0_drive band0 1k
VCTL vctl_drive 0 {vctl_set}
RCTL vctl_drive vctl 2.5k

* blocks above the listed cells
.include circuits/pd_hogge.sp
.include circuits/div_cml2.sp
.include circuits/demux_cml.sp

* ring and its bias
Xbias vctl band2 band1 band0 isig icc iref itail vcc vdd 0 ib_bias vco_bias
Xband band2 band1 band0 bandg2 bandg1 bandg0 vdd vcc vccl 0 band_drv
Xring isig icc iref itail bandg2 bandg1 bandg0 vccl ringp ringn vcc 0 vco_ring

* Kick the ring with a 25 ps current pulse, so every run starts alike.
* An .ic on the ring nodes leaves the operating point without convergence
* at some corners.
IKICK ringp 0 pwl(0 0 5p 300u 25p 300u 30p 0)

* clock path
Xclkbuf ringp ringn ckp ckn ib_clkbuf vcc 0 clk_buf
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib_div vcc 0 div_cml2

* detector, held data at its input
VDP dp_drive 0 {vcc}
RDP dp_drive dp 50
VDN dn_drive 0 {vcc-0.25}
RDN dn_drive dn 50
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib_pd vcc 0 pd_hogge

* demultiplexers and the clock crossing
Xdemuxeven q0p q0n ck2ip ck2in eap ean ebp ebn ib_even vcc 0 demux_cml
Xdemuxodd q1p q1n ck2qp ck2qn oap oan obp obn ib_odd vcc 0 demux_cml
Xc2cclock ck2ip ck2in ck2 ib_c2c vcc vdd 0 cml2cmos

* loads standing for the pump, the data crossings and the deserializer
CXP xp 0 10f
CXN xn 0 10f
CYP yp 0 10f
CYN yn 0 10f
CEAP eap 0 10f
CEAN ean 0 10f
CEBP ebp 0 10f
CEBN ebn 0 10f
COAP oap 0 10f
COAN oan 0 10f
COBP obp 0 10f
COBN obn 0 10f
CCK2 ck2 0 100f

.control
set ringruns = ( 2 0.35 2 0.85 1 0.35 1 0.85 0 0.35 0 0.85 2 0 2 0.6 2 1.2 )
set freqs = ( )
set ampmin = 1e9
set ampok = 1
set dutyok = 0
let nrun = $#ringruns / 2
let run = 0
while run < nrun
  let kb = 2 * run + 1
  let kv = 2 * run + 2
  set band = $ringruns[$&kb]
  set vc = $ringruns[$&kv]
  let run = run + 1

  * select the band and the control voltage
  alterparam band2 = 0
  alterparam band1 = 0
  alterparam band0 = 0
  alterparam band$band = 1
  alterparam vctl_set = $vc
  reset

  * run long enough for three periods after start-up
  if $band = 2
    set tdelay = 2.5n
    tran 1p 5n 0 1p
  end
  if $band = 1
    set tdelay = 4n
    tran 1p 11n 0 1p
  end
  if $band = 0
    set tdelay = 5n
    tran 1p 16n 0 1p
  end

  * measure period and amplitude at the ring output
  let ta = -1
  let tb = -1
  let dmax = -1
  let dmin = 1
  meas tran ta when v(ringp)=v(ringn) rise=1 td=$tdelay
  meas tran tb when v(ringp)=v(ringn) rise=4 td=$tdelay
  if ta > 0 and tb > ta
    let vd = v(ringp) - v(ringn)
    meas tran dmax max vd from=$&ta to=$&tb
    meas tran dmin min vd from=$&ta to=$&tb
    let f = 3 / (tb - ta)
    let amp = (dmax - dmin) / 2 * 1000
    set freqs = ( $freqs $&f )
    echo ring: band $band, VCTL $vc V, f $&f Hz, amplitude $&amp mV
    if $band = 2 and amp < $ampmin
      set ampmin = $&amp
    end
  else
    set freqs = ( $freqs 0 )
    set ampok = 0
    echo ring: band $band, VCTL $vc V, fewer than four rising crossings
  end

  * duty cycle at the detector clock input, top band at 0.6 V
  if $band = 2 and $vc = 0.6
    let r1 = -1
    let r2 = -1
    let r3 = -1
    let r4 = -1
    let f1 = -1
    let f2 = -1
    let f3 = -1
    meas tran r1 when v(ckp)=v(ckn) rise=1 td=$tdelay
    meas tran r2 when v(ckp)=v(ckn) rise=2 td=$tdelay
    meas tran r3 when v(ckp)=v(ckn) rise=3 td=$tdelay
    meas tran r4 when v(ckp)=v(ckn) rise=4 td=$tdelay
    meas tran f1 when v(ckp)=v(ckn) fall=1 td=$&r1
    meas tran f2 when v(ckp)=v(ckn) fall=1 td=$&r2
    meas tran f3 when v(ckp)=v(ckn) fall=1 td=$&r3
    if r1 > 0 and r2 > f1 and r3 > f2 and r4 > f3 and f1 > r1
      let high = (f1 - r1) + (f2 - r2) + (f3 - r3)
      let dutyv = high / (r4 - r1) * 100
      set duty = $&dutyv
      set dutyok = 1
    end
  end
  destroy all
end

* tuning margins over 0.35 to 0.85 V, lowest band first
set names = ( r162 r270 r540 )
set targets = ( 0.81e9 1.35e9 2.7e9 )
foreach band 0 1 2
  let kl = 2 * (2 - $band) + 1
  let kh = kl + 1
  let fl = $freqs[$&kl]
  let fh = $freqs[$&kh]
  let nb = $band + 1
  set name = $names[$&nb]
  let ft = $targets[$&nb]
  if fl > 0 and fh > 0
    let up = (fh / ft - 1) * 100
    let down = (1 - fl / ft) * 100
    let margin = up
    if down < up
      let margin = down
    end
    echo margin_{$name}_pct = $&margin
  else
    echo ring: band $band not measured at both ends, no margin_{$name}_pct
  end
end

* duty cycle and oscillation over 0 to VDD
if $dutyok = 1
  echo duty_pct = $duty
else
  echo ring: duty cycle not measured, no duty_pct
end
if $ampok = 1
  echo osc_min_amp_mv = $ampmin
else
  echo ring: a run gave no period, no osc_min_amp_mv
end
.endc

.end
