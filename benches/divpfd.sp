* Divider chain and phase-frequency detector at 1.2 times each band's clock

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* rate from the logic
.param rate1=1 rate0=0
VR1 rate1_drive 0 {rate1*vdd}
RR1 rate1_drive rate1 1k
VR0 rate0_drive 0 {rate0*vdd}
RR0 rate0_drive rate0 1k
VPEN pfd_en_drive 0 {vdd}
RPEN pfd_en_drive pfd_en 1k

* bench reference clock, 135 MHz through 50 ohm
VREFCLK refclk_drive 0 pulse(0 {vdd} 1n 100p 100p 3.604n 7.407n)
RREFCLK refclk_drive refclk 50

* Stand in for the ring at 1.2 times the band's clock. Ring runs near that frequency give 98 to
* 143 mV a side around VCC less 6%, the least at ss_hot, and the bench takes the least (4.1% of
* VCC) at every corner. The source resistance is the band's load and switch (BAND2 513 ohm,
* BAND1 1.44 kOhm, BAND0 2.72 kOhm, each with about 18% more for the switch).
.param fring=3.24e9 rring=610
VRINGP ringp_src 0 sin({0.94*vcc} {0.041*vcc} {fring} 0 0 90)
VRINGN ringn_src 0 sin({0.94*vcc} {0.041*vcc} {fring} 0 0 270)
RRINGP ringp_src ringp {rring}
RRINGN ringn_src ringn {rring}

* blocks above the listed cells
.include ../circuits/pd_hogge.sp
.include ../circuits/div_cml2.sp
.include ../circuits/demux_cml.sp
.include ../circuits/div_cmos.sp

* bias as the lane takes it, spare outputs into diodes like a block's
.subckt divpfd_bias_load PIN VSS
XM PIN PIN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
XL0 ib0 0 divpfd_bias_load
XL1 ib1 0 divpfd_bias_load
XL3 ib3 0 divpfd_bias_load
XL4 ib4 0 divpfd_bias_load
XL5 ib5 0 divpfd_bias_load
XL11 ib11 0 divpfd_bias_load
XL12 ib12 0 divpfd_bias_load
XL13 ib13 0 divpfd_bias_load
XL14 ib14 0 divpfd_bias_load
XL15 ib15 0 divpfd_bias_load

* A gmin of 1e-9 S and a reltol of 3e-3, as in the ring bench.
.option gmin=1e-9 reltol=3e-3

* Start by plain Newton steps from this deck's own solution at the corner. From gmin stepping the
* operating point fails at ff_hot_low.
.include start/divpfd_nodesets.sp

* clock path with the lane's loads, held data at the detector
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib7 vcc 0 div_cml2
VDP dp_drive 0 {vcc}
RDP dp_drive dp 50
VDN dn_drive 0 {vcc-0.25}
RDN dn_drive dn 50
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge
Xdemuxeven q0p q0n ck2qp ck2qn eap ean ebp ebn ib8 vcc 0 demux_cml
Xdemuxodd q1p q1n ck2ip ck2in oap oan obp obn ib9 vcc 0 demux_cml

* crossing, word clocks and the detector
Xc2cclock ck2qn ck2qp ck2 ib10 vcc vdd 0 cml2cmos
Xdivcmos ck2 rate1 rate0 wclk rclk divclk vdd 0 div_cmos
Xpfd refclk divclk pfd_en pfd_up pfd_dn vdd 0 pfd

* loads standing for the pump, the data crossings, the deserializer clock pins, cp_pfd and the logic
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
XCCK2 ck2 0 cparasitic c=80f
XCUP pfd_up 0 cparasitic c=5f
XCDN pfd_dn 0 cparasitic c=5f
XCWCLK wclk 0 cparasitic c=20f
XCRCLK rclk 0 cparasitic c=10f
XCDIV divclk 0 cparasitic c=5f

.control
* pick this corner's operating point start, which takes effect at the next reset
alterparam start_temp = $temp

* per rate: RATE1 RATE0, divide ratio, target clock and the band's source resistance
set names = ( r162 r270 r540 )
set rate1s = ( 0 0 1 )
set rate0s = ( 0 1 0 )
set ratios = ( 6 10 20 )
set targets = ( 0.81e9 1.35e9 2.7e9 )
set rrings = ( 3210 1690 610 )

* The VBIC model stops with too small a time step above about 8 ps, so the top band keeps 6 ps.
set steps = ( 8p 8p 6p )
set failed = 0
set dnseen = 0

foreach nb 1 2 3
  set name = $names[$nb]
  let fclock = 1.2 * $targets[$nb]
  alterparam fring = $&fclock
  alterparam rring = $rrings[$nb]
  alterparam rate1 = $rate1s[$nb]
  alterparam rate0 = $rate0s[$nb]
  reset

  * Use KLU, which gives the same edges as the default solver in about three quarters of the time. At
  * the hot corners its operating points can fail, and plain Newton steps do not converge there.
  if $temp < 80
    option klu
  else
    option noopiter
  end

  * Run one DIVCLK period from its first edge after 2 ns, which comes within two thirds of a period
  * at the widest duty cycle (divide by 3), then the half CK period by which the count window is
  * late and the CK edge that closes it, with a tenth of a CK period to spare.
  let tdiv = $ratios[$nb] / fclock
  let tstop = 2e-9 + 5 / 3 * tdiv + 1.6 / fclock
  set runstep = $steps[$nb]
  tran $runstep $&tstop 0 $runstep
  let vth = v(vdd)[0] / 2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(divclk)=$&vth cross=1 td=2n
  meas tran t2 when v(divclk)=$&vth cross=3 td=2n
  let c1 = -1
  let c2 = -1
  if t1 > 0 and t2 > t1
    meas tran c1 when v(ckp)=v(ckn) rise=1 td=$&t1
    meas tran c2 when v(ckp)=v(ckn) rise=2 td=$&t1
  end
  if c1 > 0 and c2 > c1
    * Count CK rising edges in one DIVCLK period that starts half a CK period before a CK edge.
    * A window from DIVCLK edge to DIVCLK edge miscounts by one when the chain's delay is close to
    * a whole number of CK periods (19 at ss_cold).
    let ws = c1 - (c2 - c1) / 2
    let we = ws + (t2 - t1)
    let count = 0
    let k = 1
    let tk = 0
    while tk <= we
      let tk = -1
      meas tran tk when v(ckp)=v(ckn) rise=$&k td=$&ws
      if tk < 0
        let tk = 1
        let count = -1
      else
        if tk <= we
          let count = count + 1
        end
      end
      let k = k + 1
    end
    if count > 0
      let fck = count / (t2 - t1)
      echo divpfd: {$name}, CK $&fck Hz over one DIVCLK period
      echo ratio_{$name} = $&count
    else
      echo divpfd: {$name}, CK edges not counted, no ratio_{$name}
      set failed = 1
    end
  else
    echo divpfd: {$name}, fewer than three DIVCLK edges or two CK edges after 2 ns, no ratio_{$name}
    set failed = 1
  end

  * the detector answers a DIVCLK faster than REFCLK with DN pulses
  let dnmax = -1
  meas tran dnmax max v(pfd_dn) from=2n to=$&tstop
  if dnmax > v(vdd)[0] / 2
    set dnseen = 1
  end
  destroy all
end

if $dnseen = 1
  echo divpfd: pfd gave DN pulses
else
  echo divpfd: pfd gave no DN pulse
  set failed = 1
end
if $failed = 1
  echo divpfd: failed, see the lines above
  quit 1
end
.endc

.end
