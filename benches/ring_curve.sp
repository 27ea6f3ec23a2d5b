Ring frequency against VCTL for the lane model

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* band select and control voltage from the logic and the filter
.param band2=1 band1=0 band0=0 vctl_set=0.6 dint=-0.325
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

* bias as the lane takes it, spare outputs into diodes like a block's
* The demultiplexers and the clock crossing are left out, so their bias outputs ib8 to ib10
* go into diodes too.
.subckt ring_bias_load PIN VSS
XM PIN PIN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
XL0 ib0 0 ring_bias_load
XL1 ib1 0 ring_bias_load
XL3 ib3 0 ring_bias_load
XL4 ib4 0 ring_bias_load
XL8 ib8 0 ring_bias_load
XL9 ib9 0 ring_bias_load
XL10 ib10 0 ring_bias_load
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

* A gmin of 1e-9 S lets the operating point converge at ss_cold.
.option gmin=1e-9 reltol=3e-3

* Start as the ring bench does, with the clock held decided through the operating point and plain
* Newton steps from this deck's own tt solution.
.ic v(ckp)={vcc-0.17} v(ckn)={vcc-0.07}

* Preset the duty corrector's integrator below VCC, as the lane presets VCTL. Its loop settles
* over hundreds of nanoseconds, so the top band's duty run searches for the level instead.
.ic v(dccint)={vcc+dint}
.include start/ring_curve_nodesets.sp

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

* loads standing for the pump, the demultiplexers and the clock crossing
* Loads on the divider's outputs hardly reach CK, so capacitors stand for the clock followers of
* the ten demultiplexer latches and the crossing. Against the whole clock path the ring's frequency
* moves by less than 20 ppm, and each run costs about a third.
XCXP xp 0 cparasitic c=10f
XCXN xn 0 cparasitic c=10f
XCYP yp 0 cparasitic c=10f
XCYN yn 0 cparasitic c=10f
XCQ0P q0p 0 cparasitic c=20f
XCQ0N q0n 0 cparasitic c=20f
XCQ1P q1p 0 cparasitic c=20f
XCQ1N q1n 0 cparasitic c=20f
XCK2IP ck2ip 0 cparasitic c=30f
XCK2IN ck2in 0 cparasitic c=30f
XCK2QP ck2qp 0 cparasitic c=40f
XCK2QN ck2qn 0 cparasitic c=40f

.control
* pick this corner's operating point start, which takes effect at the next reset
alterparam start_temp = $temp

set names = ( r162 r270 r540 )
set targets = ( 0.81e9 1.35e9 2.7e9 )

* The VBIC model stops with too small a time step above about 8 ps, so the steps are small in every band.
set steps = ( 8p 8p 6p )

* Bands whose curves are measured. The lane's own model run needs only the top band's, so it lists
* band 2 alone, and the other bands get no runs and no curve file.
set curvebands = ( 0 1 2 )

* Runs are (band, VCTL, kind). Kind 1 is a curve end, kinds 2 and 3 lie near the preset and are
* added as results come in. The top band runs first, because its periods are the shortest and the
* other bands' ends are timed from its ends.
set plan = ( )
foreach pb 2 0 1
  foreach cb $curvebands
    if $cb = $pb
      set plan = ( $plan $pb 0.35 1 $pb 0.85 1 )
    end
  end
end

* Lowest ratio of the two lower bands' ends to the top band's at the same VCTL over the corners, less
* about 5%
set endratio = ( 0.263 0.285 0.445 0.47 )

* Bands that get the runs near the preset. The lane's own model run needs only the top band's, so it
* lists band 2 alone, and the other bands keep just their two ends.
set presetbands = ( 0 1 2 )
set runband = ( )
set runvctl = ( )
set runkind = ( )
set runfreq = ( )
set dutyok = 0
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

  * Expect a frequency below the slowest corner's, settle for one period and a quarter and count one
  * period from the first crossing of either sign, or two for the duty cycle.
  let fexp = $targets[$&nb]
  if $vc > 0.2 and $vc < 0.45
    let fexp = 0.55 * fexp
  end
  if $vc > 0.8
    let fexp = 1.15 * fexp
  end

  * Expect a lower band's end from the top band's end scaled by the lowest ratio, where that is higher.
  if $kind = 1 and $band < 2
    let k = 1
    let nk = $#runfreq
    while k <= nk
      if $runband[$&k] = 2 and $runkind[$&k] = 1 and $runvctl[$&k] = $vc
        let ke = 2 * $band + 1
        if $vc > 0.8
          let ke = ke + 1
        end
        let fscaled = $runfreq[$&k] * $endratio[$&ke]
        if fscaled > fexp
          let fexp = fscaled
        end
      end
      let k = k + 1
    end
  end

  * Near the preset, expect 0.75 of the straight line between the band's nearest runs on either side,
  * but at least the frequency of the run below, because the curve is flat at its bottom and rises
  * steeply above the presets.
  if $kind > 1
    let flo = -1
    let vlo = -1
    let fhi = -1
    let vhi = -1
    let k = 1
    let nk = $#runfreq
    while k <= nk
      if $runband[$&k] = $band and $runfreq[$&k] > 0
        if $runvctl[$&k] < $vc and (vlo < 0 or $runvctl[$&k] > vlo)
          let vlo = $runvctl[$&k]
          let flo = $runfreq[$&k]
        end
        if $runvctl[$&k] > $vc and (vhi < 0 or $runvctl[$&k] < vhi)
          let vhi = $runvctl[$&k]
          let fhi = $runfreq[$&k]
        end
      end
      let k = k + 1
    end
    if flo > 0 and fhi > 0
      let fexp = 0.75 * (flo + (fhi - flo) * ($vc - vlo) / (vhi - vlo))
      if fexp < flo
        let fexp = flo
      end
    end
  end

  * Settle for a quarter period more, because the first crossing of either sign comes about a quarter
  * period earlier than the first rising one, and BAND0 at ss_cold read 0.32% low after one period.
  let count = 1
  let settle = 0.15e-9 + 1.25 / fexp
  let tstop = settle + (count + 0.6) / fexp

  * Run the duty run 1.5 periods longer, because it needs a rise, a fall and a rise of the clock
  * buffer's output, which lags the ring.
  if $kind = 2 and $band = 2
    let tstop = tstop + 1.5 / fexp
  end

  * select the band and the control voltage
  alterparam band2 = 0
  alterparam band1 = 0
  alterparam band0 = 0
  alterparam band$band = 1
  alterparam vctl_set = $vc

  * Search the corrector's level in the duty run as the ring bench does.
  let ndcc = 0
  let dccmore = 0
  if $kind = 2 and $band = 2
    let dccmore = 1
  end
  let dnext = -0.325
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

      * Use KLU, which gives the same crossings as the default solver in about three quarters of the
      * time. At the hot corners its operating points can fail, and plain Newton steps do not converge
      * even from a run's own solution, so there the default solver goes straight to stepping.
      if $temp < 80
        option klu
      else
        option noopiter
      end
      tran $runstep $&tstop 0 $runstep
      let npts = 0
      let npts = length(time)
      let ta = -1
      let tb = -1
      if npts > 2
        meas tran ta when v(ringp)=v(ringn) cross=1 td=$&settle
        meas tran tb when v(ringp)=v(ringn) cross=$&nc td=$&settle
      end
      if ta > 0 and tb > ta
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
      let r1 = -1
      let r2 = -1
      let f1 = -1
      meas tran r1 when v(ckp)=v(ckn) rise=1 td=$&settle
      meas tran r2 when v(ckp)=v(ckn) rise=2 td=$&settle
      if r1 > 0
        meas tran f1 when v(ckp)=v(ckn) fall=1 td=$&r1
      end
      if r1 > 0 and f1 > r1 and r2 > f1
        meas tran va find v(dccint) at=$&r1
        meas tran vb find v(dccint) at=$&r2
        let dccv[ndcc] = dnext
        let dcce[ndcc] = (vb - va) / (r2 - r1)
        let dccd[ndcc] = (f1 - r1) / (r2 - r1) * 100
        let slope = dcce[ndcc]
        let dutyv = dccd[ndcc]
        echo ring_curve: corrector at VCC $&dnext V, duty $&dutyv %, integrator slope $&slope V/s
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
            let dnext = dccv[0] + slope / 8.9e6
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
        echo ring_curve: the duty run gave no clock period for the corrector
        set failed = 1
      end
    end
  end

  if ta > 0 and tb > ta
    let f = count / (tb - ta)
    echo ring_curve: band $band, VCTL $vc V, kind $kind, f $&f Hz
  else
    echo ring_curve: band $band, VCTL $vc V, kind $kind, fewer than $&nc crossings after $&settle s
  end

  * duty cycle at the detector clock input, with the corrector at its found level
  if $band = 2 and $kind = 2 and ndcc > 0
    if abs(residual) <= 0.1
      let kl = ndcc - 1
      let dutyv = dccd[kl]
      set duty = $&dutyv
      set dccresidual = $&residual
      set dutyok = 1
    else
      echo ring_curve: the search for the level of the corrector left $&residual points of duty, no duty_pct
      set failed = 1
    end
  end

  set runband = ( $runband $band )
  set runvctl = ( $runvctl $vc )
  set runkind = ( $runkind $kind )
  set runfreq = ( $runfreq $&f )
  destroy all

  * after both ends of a band, a run at the linear estimate of the preset
  set nearpreset = 0
  foreach pb $presetbands
    if $pb = $band
      set nearpreset = 1
    end
  end
  if $kind = 1 and $vc = 0.85 and $nearpreset = 1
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
    set plan = ( $plan $band $&vp 2 )
  end

  * then a secant step towards the preset, at least 20 mV away, for the gain
  if $kind = 2
    let kp = $#runfreq
    let fp = $runfreq[$&kp]
    let ft = $targets[$&nb]
    let vq = $vc + 0.02
    let k = 1
    while k < kp
      if $runband[$&k] = $band
        let fk = $runfreq[$&k]
        let vk = $runvctl[$&k]
        if fp > 0 and fk > 0 and fk <> fp
          if (ft - fp) * (fk - fp) > 0
            let vq = $vc + (ft - fp) * (vk - $vc) / (fk - fp)
          end
        end
      end
      let k = k + 1
    end
    if abs(vq - $vc) < 0.02
      let vq = $vc + 0.02
      if ft < fp
        let vq = $vc - 0.02
      end
    end
    set plan = ( $plan $band $&vq 3 )
  end

  * Take up to two more steps while the last two points near the preset lie on one side of the target
  * and the last is more than 2% off. A secant step that leaves the band's bracket of the target (the
  * nearest runs below and above it) would fall where the band flattens, so the step then interpolates
  * between the bracket's ends instead.
  if $kind = 3
    let kq = $#runfreq
    let fq = $runfreq[$&kq]
    let ft = $targets[$&nb]
    let nq = 0
    let fp = -1
    let vp = -1
    let flo = -1
    let vlo = -1
    let fhi = -1
    let vhi = -1
    let k = 1
    while k <= kq
      if $runband[$&k] = $band
        let fk = $runfreq[$&k]
        let vk = $runvctl[$&k]
        if k < kq and ($runkind[$&k] = 2 or $runkind[$&k] = 3)
          let fp = fk
          let vp = vk
        end
        if k < kq and $runkind[$&k] = 3
          let nq = nq + 1
        end
        if fk > 0 and fk < ft and (flo < 0 or fk > flo)
          let flo = fk
          let vlo = vk
        end
        if fk > ft and (fhi < 0 or fk < fhi)
          let fhi = fk
          let vhi = vk
        end
      end
      let k = k + 1
    end
    if nq < 2 and fq > 0 and fp > 0 and fq <> fp and abs(fq - ft) > 0.02 * ft and (fq - ft) * (fp - ft) > 0
      let vr = $vc + (ft - fq) * ($vc - vp) / (fq - fp)
      if flo > 0 and fhi > 0
        if vr < vlo + 0.01 or vr > vhi - 0.01
          let vr = vlo + (ft - flo) * (vhi - vlo) / (fhi - flo)
        end
      end
      if vr < 0.35
        let vr = 0.35
      end
      if vr > 0.85
        let vr = 0.85
      end
      if abs(vr - $vc) < 0.02
        let vr = $vc + 0.02
        if ft < fq
          let vr = $vc - 0.02
        end
      end
      set plan = ( $plan $band $&vr 3 )
    end
  end
  let nrun = $#plan / 3
end

* preset and curve of each measured band
let nall = $#runfreq
foreach band $curvebands
  let nb = $band + 1
  set name = $names[$&nb]
  let ft = $targets[$&nb]
  let flo = -1
  let vlo = -1
  let fhi = -1
  let vhi = -1
  let ends = 0
  let k = 1
  while k <= nall
    if $runband[$&k] = $band
      let fk = $runfreq[$&k]
      let vk = $runvctl[$&k]
      if $runkind[$&k] = 1 and fk > 0
        let ends = ends + 1
      end
      if fk > 0 and fk < ft and (flo < 0 or fk > flo)
        let flo = fk
        let vlo = vk
      end
      if fk > ft and (fhi < 0 or fk < fhi)
        let fhi = fk
        let vhi = vk
      end
    end
    let k = k + 1
  end
  if ends < 2
    echo ring_curve: band $band not measured at both ends
    set failed = 1
  end
  set nearpreset = 0
  foreach pb $presetbands
    if $pb = $band
      set nearpreset = 1
    end
  end

  * preset between the nearest runs below and above the target, as the lane model reads the curve
  if flo > 0 and fhi > 0 and vhi > vlo
    let kvco = (fhi - flo) / (vhi - vlo)
    let vpre = vlo + (ft - flo) / kvco
    echo vctl_preset_{$name}_v = $&vpre
  else
    if $nearpreset = 1
      echo ring_curve: band $band has no rising pair of runs about its target, no vctl_preset_{$name}_v
      set failed = 1
    end
  end

  * curve file, VCTL ascending
  set curve = ring_curve_{$name}.txt
  echo "* vctl_v frequency_hz" > $curve
  let vlast = -1
  let flast = -1
  let written = 1
  while written > 0
    let written = 0
    let vbest = 10
    let fbest = 0
    let k = 1
    while k <= nall
      if $runband[$&k] = $band
        let vk = $runvctl[$&k]
        let fk = $runfreq[$&k]
        if vk > vlast and vk < vbest and fk > 0
          let vbest = vk
          let fbest = fk
          let written = 1
        end
      end
      let k = k + 1
    end
    if written > 0
      if flast > 0 and fbest <= flast
        echo ring_curve: band $band falls from $&flast Hz to $&fbest Hz at VCTL $&vbest V
        set failed = 1
      end
      echo "$&vbest $&fbest" >> $curve
      let vlast = vbest
      let flast = fbest
    end
  end
end

if $dutyok = 1
  echo duty_pct = $duty
  echo dcc_residual_pct = $dccresidual
else
  echo ring_curve: duty cycle not measured, no duty_pct
  set failed = 1
end
if $failed = 1
  echo ring_curve: failed, see the lines above
  quit 1
end
.endc

.end
