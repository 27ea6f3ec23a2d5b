* Half-rate clock duty with the duty corrector

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* band select and control voltage from the logic and the filter
.param band2=1 band1=0 band0=0 vctl_set=0.6 dint=-0.33
VB2 band2_drive 0 {band2*vdd}
RB2 band2_drive band2 1k
VB1 band1_drive 0 {band1*vdd}
RB1 band1_drive band1 1k
VB0 band0_drive 0 {band0*vdd}
RB0 band0_drive band0 1k
VCTL vctl_drive 0 {vctl_set}
RCTL vctl_drive vctl 2.5k

* blocks above the listed cells
.include ../circuits/pd_hogge.sp
.include ../circuits/div_cml2.sp
.include ../circuits/demux_cml.sp

* bias as the lane takes it, spare outputs into diodes like a block's
.subckt ring_bias_load PIN VSS
XM PIN PIN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
XL0 ib0 0 ring_bias_load
XL1 ib1 0 ring_bias_load
XL3 ib3 0 ring_bias_load
XL4 ib4 0 ring_bias_load
XL11 ib11 0 ring_bias_load
XL12 ib12 0 ring_bias_load
XL13 ib13 0 ring_bias_load
XL14 ib14 0 ring_bias_load

* ring and its bias
Xvcobias vctl band2 band1 band0 isig icc iref itail vcc vdd 0 ib5 vref vco_bias
Xbanddrv band2 band1 band0 bandg2 bandg1 bandg0 vdd vcc vccl 0 band_drv
Xvco isig icc iref itail bandg2 bandg1 bandg0 vccl ringp ringn vcc 0 vco_ring

* the lane's start kick
Ikick ringp 0 pulse(0 300u 0 10p 10p 40p 1)

* A gmin of 1e-9 S lets the operating point converge at ss_cold. A reltol of 3e-3 saves a fifth of
* the time and moves the crossings by less than 1 fs.
.option gmin=1e-9 reltol=3e-3

* Hold the clock decided through the operating point, so each latch of the clock path has one
* state, and start plain Newton steps from that state's tt solution. The ring's balanced state
* leaves the clock to mismatch, and gmin stepping fails where it must leave the balanced latches.
* The .ic is released at t = 0, before the kick starts the ring. Its split is 0.1 V, not the full
* swing, because the split heats one output transistor of clk_buf more than the other, which
* moved the duty cycle by 0.045 point at 0.24 V and by 0.02 point at 0.1 V.
.ic v(ckp)={vcc-0.17} v(ckn)={vcc-0.07}

* Preset the duty corrector's integrator below VCC, as the lane presets VCTL. Its loop settles
* over hundreds of nanoseconds, so the top band's duty run searches for the level instead.
.ic v(dccint)={vcc+dint}
.include start/ring_nodesets.sp

* clock path
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf
Xdcc ckp ckn corp corn dccint ib15 vcc 0 dcc
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib7 vcc 0 div_cml2

* detector, held data at its input
VDP dp_drive 0 {vcc}
RDP dp_drive dp 50
VDN dn_drive 0 {vcc-0.25}
RDN dn_drive dn 50
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge

* demultiplexers and the clock crossing, on the lane's phases
Xdemuxeven q0p q0n ck2qp ck2qn eap ean ebp ebn ib8 vcc 0 demux_cml
Xdemuxodd q1p q1n ck2ip ck2in oap oan obp obn ib9 vcc 0 demux_cml
Xc2cclock ck2qn ck2qp ck2 ib10 vcc vdd 0 cml2cmos

* loads standing for the pump, the data crossings, div_cmos and the deserializer clock pins
XCXP xp 0 cparasitic c=10f
XCXN xn 0 cparasitic c=10f
XCYP yp 0 cparasitic c=10f
XCYN yn 0 cparasitic c=10f
XCEAP eap 0 cparasitic c=10f
XCEAN ean 0 cparasitic c=10f
XCEBP ebp 0 cparasitic c=10f
XCEBN ebn 0 cparasitic c=10f
XCOAP oap 0 cparasitic c=10f
XCOAN oan 0 cparasitic c=10f
XCOBP obp 0 cparasitic c=10f
XCOBN obn 0 cparasitic c=10f
XCCK2 ck2 0 cparasitic c=100f

.control
* pick this corner's operating point start, which takes effect at the next reset
alterparam start_temp = $temp

set names = ( r162 r270 r540 )
set targets = ( 0.81e9 1.35e9 2.7e9 )

* The VBIC model stops with too small a time step above about 8 ps, so the steps are small in every band.
set steps = ( 6p 6p 5p )

* Runs are (band, VCTL, kind): 1 at the ends of the top band, then 2 near its preset, where the
* corrector's level is searched and the duty cycle taken.
set plan = ( 2 0.35 1 2 0.85 1 )
set runband = ( )
set runvctl = ( )
set runkind = ( )
set runfreq = ( )
set vddnom = 0
set vccnom = 0
set dutyok = 0
set ampok = 1
set ampmin = 1e9
set failed = 0

* corrector search: levels, error slopes and duties of its runs
let dccv = vector(6)
let dcce = vector(6)
let dccd = vector(6)

let run = 0
let nrun = $#plan / 3
while run < nrun
  let kb = 3 * run + 1
  let kv = kb + 1
  let kk = kb + 2
  set band = $plan[$&kb]
  set vc = $plan[$&kv]
  set kind = $plan[$&kk]
  let run = run + 1
  let nb = $band + 1

  * Expect a frequency below the slowest corner's, settle for one period, and count one period
  * from the first crossing of either sign. The supply pushing compares runs of equal windows.
  let fexp = $targets[$&nb]
  if $vc < 0.2
    let fexp = 0.5 * fexp
  end
  if $vc > 0.2 and $vc < 0.45
    let fexp = 0.55 * fexp
  end
  if $vc > 0.8
    let fexp = 1.15 * fexp
  end
  let count = 1
  let settle = 0.15e-9 + 1 / fexp
  let tstop = settle + (count + 0.6) / fexp

  * The duty cycle needs a rise, a fall and a rise of the clock after the ring's own crossings,
  * and with mismatch the ring can run 7% below the target.
  if $kind = 2
    let tstop = settle + 2.4 / fexp
  end

  * select the band, the control voltage and the supplies
  alterparam band2 = 0
  alterparam band1 = 0
  alterparam band0 = 0
  alterparam band$band = 1
  alterparam vctl_set = $vc
  if $vddnom > 0
    let vdrun = $vddnom
    let vcrun = $vccnom
    if $kind = 4
      let vdrun = 1.05 * $vddnom
    end
    if $kind = 5
      let vcrun = 1.05 * $vccnom
    end
    alterparam vdd = $&vdrun
    alterparam vcc = $&vcrun
  end

  * Search the corrector's level in the duty run: a step from its reference by a typical gain,
  * then secant steps on the integrator's slope over one clock period, until the slope would
  * move the duty by less than 0.05 point or six runs are made.
  let ndcc = 0
  let dccmore = 0
  if $kind = 2
    let dccmore = 1
  end
  let dnext = -0.33
  let dedd = 1.1e5
  let residual = 0
  let again = 1
  while again = 1
    let again = 0
    if dccmore = 1
      alterparam dint = $&dnext
    end

    * Run, and once more for longer if the ring came out slower than expected.
    let nc = 2 * count + 1
    let f = 0
    let try = 0
    let retried = 0
    set runstep = $steps[$&nb]
    while try < 3
      reset
      tran $runstep $&tstop 0 $runstep
      let npts = 0
      let npts = length(time)
      if $vddnom = 0 and npts > 2
        let vn = v(vdd)[0]
        let cn = v(vcc)[0]
        set vddnom = $&vn
        set vccnom = $&cn
      end
      let ta = -1
      let tb = -1
      if npts > 2
        meas tran ta when v(ringp)=v(ringn) cross=1 td=$&settle
        meas tran tb when v(ringp)=v(ringn) cross=$&nc td=$&settle
      end
      let r1 = -1
      let r2 = -1
      let f1 = -1
      if $kind = 2 and npts > 2
        meas tran r1 when v(ckp)=v(ckn) rise=1 td=$&settle
        meas tran r2 when v(ckp)=v(ckn) rise=2 td=$&settle
        if r1 > 0
          meas tran f1 when v(ckp)=v(ckn) fall=1 td=$&r1
        end
      end
      if ta > 0 and tb > ta and ($kind <> 2 or (r1 > 0 and f1 > r1 and r2 > f1))
        let try = 3
      else
        let try = try + 1
        if retried = 0 and npts > 2
          let tstop = 1.6 * tstop
          let retried = 1
        else
          let try = 3
        end
        if try < 3
          destroy all
        end
      end
    end

    * corrector's error over one clock period, and the next level
    if dccmore = 1
      if r1 > 0 and f1 > r1 and r2 > f1
        meas tran va find v(dccint) at=$&r1
        meas tran vb find v(dccint) at=$&r2
        let dccv[ndcc] = dnext
        let dcce[ndcc] = (vb - va) / (r2 - r1)
        let dccd[ndcc] = (f1 - r1) / (r2 - r1) * 100
        let slope = dcce[ndcc]
        let dutyv = dccd[ndcc]
        echo duty: corrector at VCC $&dnext V, duty $&dutyv %, integrator slope $&slope V/s
        if ndcc > 0
          let kp = ndcc - 1
          if abs(dccd[ndcc] - dccd[kp]) > 0.05
            let dedd = (dcce[ndcc] - dcce[kp]) / (dccd[ndcc] - dccd[kp])
          end
        end
        let residual = -slope / dedd
        let ndcc = ndcc + 1
        if abs(residual) > 0.05 and ndcc < 6
          let again = 1
          if ndcc = 1
            let dnext = dccv[0] + slope / 5.5e6
          else
            let kl = ndcc - 1
            let kp = ndcc - 2
            let dnext = dccv[kl] - dcce[kl] * (dccv[kl] - dccv[kp]) / (dcce[kl] - dcce[kp])
          end
          if dnext < -0.6
            let dnext = -0.6
          end
          if dnext > -0.1
            let dnext = -0.1
          end
          destroy all
        end
      else
        echo duty: the duty run gave no clock period for the corrector
        set failed = 1
      end
    end
  end

  * period and amplitude at the ring output
  if ta > 0 and tb > ta
    let vd = v(ringp) - v(ringn)
    let dmax = -1
    let dmin = 1
    meas tran dmax max vd from=$&ta to=$&tb
    meas tran dmin min vd from=$&ta to=$&tb
    let f = count / (tb - ta)
    let amp = (dmax - dmin) / 2 * 1000
    echo duty: band $band, VCTL $vc V, kind $kind, f $&f Hz, amplitude $&amp mV
    if amp < $ampmin
      set ampmin = $&amp
    end
  else
    set ampok = 0
    echo duty: band $band, VCTL $vc V, kind $kind, fewer than $&nc crossings after $&settle s
  end

  * duty cycle at the detector clock input, with the corrector at its found level
  if $kind = 2 and ndcc > 0
    if abs(residual) <= 0.1
      let kl = ndcc - 1
      let dutyv = dccd[kl]
      set duty = $&dutyv
      set dccresidual = $&residual
      set dutyok = 1
    else
      echo duty: the search for the level of the corrector left $&residual points of duty, no duty_pct
      set failed = 1
    end
  end

  set runband = ( $runband $band )
  set runvctl = ( $runvctl $vc )
  set runkind = ( $runkind $kind )
  set runfreq = ( $runfreq $&f )
  destroy all

  * after both ends of the top band, a run at the linear estimate of its preset
  if $kind = 1 and $band = 2 and $vc = 0.85
    let kh = $#runfreq
    let kl = kh - 1
    let fl = $runfreq[$&kl]
    let fh = $runfreq[$&kh]
    let ft = $targets[$&nb]
    let vp = 0.6
    if fl > 0 and fh > fl
      let vp = 0.35 + 0.5 * (ft - fl) / (fh - fl)
    end
    if vp < 0.4
      let vp = 0.4
    end
    if vp > 0.8
      let vp = 0.8
    end
    set plan = ( $plan 2 $&vp 2 )
  end

  let nrun = $#plan / 3
end

* restore the corner's supplies for anything run after this deck
alterparam vdd = $vddnom
alterparam vcc = $vccnom

* duty cycle with the corrector's residual
if $dutyok = 1
  echo duty_pct = $duty
  echo dcc_residual_pct = $dccresidual
else
  echo duty: duty cycle not measured, no duty_pct
  set failed = 1
end

if $failed = 1
  echo duty: failed, see the lines above
  quit 1
end
.endc

.end
