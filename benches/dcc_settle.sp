* Duty-cycle corrector settling from each rail against its preset

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* Stand in for the extracted ring in the top band, as in the dcc bench, with a held offset of
* +30 mV at clk_buf's input.
.param vos=0.03 dint=-0.33 fclk=2.7e9
VRINGP ringp_src 0 sin({vcc-0.15+vos/2} 0.127 {fclk} 0 0 180)
VRINGN ringn_src 0 sin({vcc-0.15-vos/2} 0.127 {fclk} 0 0 0)
RRINGP ringp_src ringp 500
RRINGN ringn_src ringn 500

* bias as the lane takes it, spare outputs into diodes like a block's
.subckt settle_bias_load PIN VSS
XM PIN PIN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
XL0 ib0 0 settle_bias_load
XL1 ib1 0 settle_bias_load
XL2 ib2 0 settle_bias_load
XL3 ib3 0 settle_bias_load
XL4 ib4 0 settle_bias_load
XL5 ib5 0 settle_bias_load
XL7 ib7 0 settle_bias_load
XL8 ib8 0 settle_bias_load
XL9 ib9 0 settle_bias_load
XL10 ib10 0 settle_bias_load
XL11 ib11 0 settle_bias_load
XL12 ib12 0 settle_bias_load
XL13 ib13 0 settle_bias_load
XL14 ib14 0 settle_bias_load

* The runs of a microsecond are long, so a 5 ps step and reltol of 3e-3 serve here as in the ring bench.
.option gmin=1e-9 reltol=3e-3
.ic v(dccint)={vcc+dint}

* clock buffer and corrector, capacitors standing for the detector's and divider's clock inputs
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf
Xdcc ckp ckn corp corn dccint ib15 vcc 0 dcc
XCKP ckp 0 cparasitic c=60f
XCKN ckn 0 cparasitic c=60f

.control
let period = 1 / 2.7e9
let settle = 1.5e-9
let tstop = settle + 2.2 * period

* Preset by the secant of the ring bench, on the integrator's slope over one period.
let dccv = vector(6)
let dcce = vector(6)
let dccd = vector(6)
let ndcc = 0
let dnext = -0.33
let again = 1
while again = 1
  let again = 0
  alterparam dint = $&dnext
  reset
  tran 5p $&tstop 0 5p
  meas tran r1 when v(ckp)=v(ckn) rise=1 td=$&settle
  meas tran r2 when v(ckp)=v(ckn) rise=2 td=$&settle
  meas tran f1 when v(ckp)=v(ckn) fall=1 td=r1
  meas tran va find v(dccint) at=r1
  meas tran vb find v(dccint) at=r2
  let dccv[ndcc] = dnext
  let dcce[ndcc] = (vb - va) / (r2 - r1)
  let dccd[ndcc] = (f1 - r1) / (r2 - r1) * 100
  let slope = dcce[ndcc]
  let duty = dccd[ndcc]
  echo dcc_settle: preset run at VCC $&dnext V, duty $&duty %, integrator slope $&slope V/s
  let ndcc = ndcc + 1
  if ndcc = 1
    let again = 1
    let dnext = dccv[0] + slope / 5.5e6
  else
    let kl = ndcc - 1
    let kp = ndcc - 2
    let dedd = (dcce[kl] - dcce[kp]) / (dccd[kl] - dccd[kp])
    if abs(slope / dedd) > 0.05 and ndcc < 6
      let again = 1
      let dnext = dccv[kl] - dcce[kl] * (dccv[kl] - dccv[kp]) / (dcce[kl] - dcce[kp])
    end
  end
  destroy all
end
let kl = ndcc - 1
let preset = dccd[kl]
let presetv = dccv[kl]
echo dcc_settle: preset at VCC $&presetv V, duty $&preset %

* Run a microsecond from each rail and take the duty over the last 20 periods.
let rails = vector(2)
let rails[0] = 0
let rails[1] = -2.6
let k = 0
while k < 2
  let start = rails[k]
  alterparam dint = $&start
  reset
  tran 5p 1u 0 5p
  let t1 = 1u - 21 * period
  meas tran ra when v(ckp)=v(ckn) rise=1 td=$&t1
  meas tran rb when v(ckp)=v(ckn) rise=21 td=$&t1
  let high = 0
  let n = 1
  while n <= 20
    meas tran rc when v(ckp)=v(ckn) rise=$&n td=$&t1
    meas tran fc when v(ckp)=v(ckn) fall=1 td=rc
    let high = high + fc - rc
    let n = n + 1
  end
  let duty = high / (rb - ra) * 100
  let gap = duty - preset
  meas tran vend find v(dccint) at=rb
  let vfrom = vend - v(vcc)[0]
  meas tran vhalf find v(dccint) at=0.5u
  let drift = (vend - vhalf) * 1000
  echo dcc_settle: from VCC $&start V, integrator at VCC $&vfrom V after 1 us, $&drift mV since 0.5 us
  echo dcc_settle: from VCC $&start V, duty $&duty %, $&gap points from the preset
  destroy all
  let k = k + 1
end
.endc

.end
