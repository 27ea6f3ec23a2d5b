* Duty-cycle corrector with a held offset at clk_buf's input

* supplies, dcc's own VCC apart for its power
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VCCD vcc_dcc 0 {vcc}

* Stand in for the extracted ring in the top band near its preset at tt: 2.7 GHz, 127 mV a side
* around VCC less 150 mV, with sine-like edges (20-80% of the differential swing in 76 ps),
* behind the band's load and switch. A held offset splits the two sides' mean.
.param vos=0.03 dint=-0.33 fclk=2.7e9
VRINGP ringp_src 0 sin({vcc-0.15+vos/2} 0.127 {fclk} 0 0 180)
VRINGN ringn_src 0 sin({vcc-0.15-vos/2} 0.127 {fclk} 0 0 0)
RRINGP ringp_src ringp 500
RRINGN ringn_src ringn 500

* blocks above the listed cells
.include ../circuits/pd_hogge.sp
.include ../circuits/div_cml2.sp
.include ../circuits/demux_cml.sp

* bias as the lane takes it, spare outputs into diodes like a block's
.subckt dcc_bias_load PIN VSS
XM PIN PIN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
XL0 ib0 0 dcc_bias_load
XL1 ib1 0 dcc_bias_load
XL3 ib3 0 dcc_bias_load
XL4 ib4 0 dcc_bias_load
XL5 ib5 0 dcc_bias_load
XL11 ib11 0 dcc_bias_load
XL12 ib12 0 dcc_bias_load
XL13 ib13 0 dcc_bias_load
XL14 ib14 0 dcc_bias_load

* A gmin of 1e-9 S, as in the ring bench. The corrector's error current is read from a change of
* a fraction of a millivolt on its integrator, so reltol is tighter than there.
.option gmin=1e-9 reltol=1e-4

* start of the operating point at each corner
.include start/dcc_nodesets.sp

* Hold the clock decided through the operating point, as the ring bench does, and preset the
* integrator, which settles over hundreds of nanoseconds.
.ic v(ckp)={vcc-0.17} v(ckn)={vcc-0.07} v(dccint)={vcc+dint}

* clock path and corrector, with meters on the corrector's bias and outputs
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf
VMCP corp corp_dcc 0
VMCN corn corn_dcc 0
VMB ib15 ib15_dcc 0
Xdcc ckp ckn corp_dcc corn_dcc dccint ib15_dcc vcc_dcc 0 dcc
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib7 vcc 0 div_cml2

* detector, held data at its input
VDP dp_drive 0 {vcc}
RDP dp_drive dp 50
VDN dn_drive 0 {vcc-0.25}
RDN dn_drive dn 50
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge

* demultiplexers on the lane's phases, the clock crossing's input as a load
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

set names = ( pos neg )
set offsets = ( 0.03 -0.03 )
set failed = 0
let period = 1 / 2.7e9
let settle = 1.5e-9
let count = 4
let tstop = settle + (count + 1.2) * period
let worst = vector(2) * 0
let worst[0] = -1
let vcnom = 0
let last = vector(2) * 0

foreach sign 1 2
  set name = $names[$sign]
  alterparam vos = $offsets[$sign]

  * Secant on the integrator's level below VCC: each run reads the duty and the error current over whole
  * periods, with the integrator held at its preset through the operating point. A step of 4 ps gives
  * the duty of a 2 ps step within 0.002 point, because the clock's edges take about 25 ps.
  let vlist = vector(4)
  let elist = vector(4)
  let dlist = vector(4)
  let nrun = 0
  let vnext = -0.33
  let ok = 1
  while nrun < 4 and ok = 1
    alterparam dint = $&vnext
    reset
    tran 4p $&tstop 0 4p
    if vcnom = 0
      let vcnom = v(vcc)[0]
    end
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(ckp)=v(ckn) rise=1 td=$&settle
    let nc = count + 1
    meas tran r2 when v(ckp)=v(ckn) rise=$&nc td=$&settle
    if r1 < 0 or r2 <= r1
      echo dcc: $name: fewer than $&nc rising crossings after $&settle s
      let ok = 0
      break
    end
    let high = 0
    let k = 1
    while k <= count
      let ra = -1
      let fa = -1
      meas tran ra when v(ckp)=v(ckn) rise=$&k td=$&settle
      meas tran fa when v(ckp)=v(ckn) fall=1 td=ra
      if ra > 0 and fa > ra
        let high = high + fa - ra
      else
        let ok = 0
      end
      let k = k + 1
    end
    meas tran va find v(dccint) at=r1
    meas tran vb find v(dccint) at=r2
    meas tran pcc avg i(vccd) from=r1 to=r2
    meas tran pcp avg i(vmcp) from=r1 to=r2
    meas tran pcn avg i(vmcn) from=r1 to=r2
    meas tran pib avg i(vmb) from=r1 to=r2
    let vbcp = v(ringp) - v(xclkbuf.s1n)
    let vbcn = v(ringn) - v(xclkbuf.s1p)
    meas tran bp max vbcp from=r1 to=r2
    meas tran bn max vbcn from=r1 to=r2
    let slope = (vb - va) / (r2 - r1)
    let duty = high / (r2 - r1) * 100
    let vlist[nrun] = vnext
    let elist[nrun] = slope
    let dlist[nrun] = duty
    let power = vcnom * (-pcc + pcp + pcn + pib) * 1000
    let last[0] = bp
    if bn > bp
      let last[0] = bn
    end
    let last[1] = power
    echo dcc: $name: integrator at VCC $&vnext V, duty $&duty %, slope $&slope V/s, power $&power mW
    let nrun = nrun + 1

    * next level: a step by the integrator's typical gain, then secant steps
    * The slope falls by 7.7e6 to 1.04e7 V/s for each volt that the level rises over the four corners,
    * so the first step lands within about 20% of the level and the secant closes in two more runs.
    let kl = nrun - 1
    if nrun = 1
      let vnext = vlist[0] + elist[0] / 8.6e6
    else
      let kp = nrun - 2
      let de = elist[kl] - elist[kp]
      if de = 0
        let ok = 0
        break
      end
      let vnext = vlist[kl] - elist[kl] * (vlist[kl] - vlist[kp]) / de
      if nrun = 3 and abs(vnext - vlist[kl]) < 0.0003
        break
      end
    end
    destroy all
  end
  if ok = 0 or nrun < 3
    echo dcc: $name: no settled preset, no dcc_error_{$name}_pct
    set failed = 1
  else
    * settled duty from the last run, moved by what its error current would still do
    let kl = nrun - 1
    let kp = nrun - 2
    let dedd = (elist[kl] - elist[kp]) / (dlist[kl] - dlist[kp])
    let residual = -elist[kl] / dedd
    let error = dlist[kl] - 50
    echo dcc_error_{$name}_pct = $&error
    echo dcc_preset_{$name}_pct = $&residual
    let vlast = vlist[kl]
    echo dcc_int_from_vcc_{$name}_v = $&vlast
    if last[0] > worst[0]
      let worst[0] = last[0]
    end
    if last[1] > worst[1]
      let worst[1] = last[1]
    end
  end
  destroy all
end
if $failed = 0
  let power = worst[1]
  let vbc = worst[0]
  echo dcc_power_mw = $&power
  echo clk_buf_vbc_max_v = $&vbc
else
  echo dcc: failed, see the lines above
  quit 1
end
.endc

.end
