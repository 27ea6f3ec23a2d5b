* Switched-load ring alone with its clock buffer load

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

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

* blocks around the ring
.include ../circuits/bias_gen.sp
.include ../circuits/vco_bias.sp
.include ../circuits/band_drv.sp
.include ../circuits/clk_buf.sp

* bias as the lane takes it, spare outputs into diodes like a block's
* The clock path past the buffer is left out, so its bias outputs ib2 and ib7 go into diodes too.
.subckt ring_bias_load PIN VSS
XM PIN PIN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 m=1
.ends
Xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen
XL0 ib0 0 ring_bias_load
XL1 ib1 0 ring_bias_load
XL2 ib2 0 ring_bias_load
XL3 ib3 0 ring_bias_load
XL4 ib4 0 ring_bias_load
XL7 ib7 0 ring_bias_load
XL8 ib8 0 ring_bias_load
XL9 ib9 0 ring_bias_load
XL10 ib10 0 ring_bias_load
XL11 ib11 0 ring_bias_load
XL12 ib12 0 ring_bias_load
XL13 ib13 0 ring_bias_load
XL14 ib14 0 ring_bias_load
XL15 ib15 0 ring_bias_load

* ring and its bias
Xvcobias vctl band2 band1 band0 isig icc iref itail vcc vdd 0 ib5 vref vco_bias
Xbanddrv band2 band1 band0 bandg2 bandg1 bandg0 vdd vcc vccl 0 band_drv
Xvco isig icc iref itail bandg2 bandg1 bandg0 vccl ringp ringn vcc 0 vco_ring

* the lane's start kick
Ikick ringp 0 pulse(0 300u 0 10p 10p 40p 1)

* A gmin of 1e-9 S lets the operating point converge at ss_cold.
.option gmin=1e-9 reltol=3e-3

* Start as the ring bench does, with the clock held through the operating point and plain Newton
* steps from this deck's own tt solution.
.ic v(ckp)={vcc-0.17} v(ckn)={vcc-0.07}
.include start/ring_alone_nodesets.sp

* clock buffer, its outputs on their own wire load
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf

.control
* pick this corner's operating point start, which takes effect at the next reset
alterparam start_temp = $temp

set names = ( b0 b1 b2 )
set targets = ( 0.81e9 1.35e9 2.7e9 )

* The VBIC model stops with too small a time step above about 8 ps, so the steps are small in every band.
set steps = ( 6p 6p 5p )
set failed = 0
let low = 1e9

* one run at each end of the tuning range in each band
foreach band 0 1 2
  let nb = $band + 1
  set name = $names[$&nb]
  set runstep = $steps[$&nb]
  foreach vc 0.35 0.85
    set side = lo
    if $vc > 0.5
      set side = hi
    end

    * Expect a frequency below the slowest corner's, settle for one period and count three.
    let ft = $targets[$&nb]
    let fexp = 0.55 * ft
    if $vc > 0.5
      let fexp = 1.15 * ft
    end
    let count = 3
    let nc = count + 1
    let settle = 0.15e-9 + 1 / fexp
    let tstop = settle + (count + 1.1) / fexp

    * select the band and the control voltage
    alterparam band2 = 0
    alterparam band1 = 0
    alterparam band0 = 0
    alterparam band$band = 1
    alterparam vctl_set = $vc

    * Run, and once more for longer if the ring came out slower than expected.
    let try = 0
    let retried = 0
    while try < 3
      reset
      tran $runstep $&tstop 0 $runstep
      let npts = 0
      let npts = length(time)
      let ta = -1
      let tb = -1
      if npts > 2
        meas tran ta when v(ringp)=v(ringn) rise=1 td=$&settle
        meas tran tb when v(ringp)=v(ringn) rise=$&nc td=$&settle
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

    * frequency and margin of this end
    if ta > 0 and tb > ta
      let f = count / (tb - ta)
      let fghz = f / 1e9
      let margin = (ft - f) / ft * 100
      if $vc > 0.5
        let margin = (f - ft) / ft * 100
      end
      echo f_{$name}_{$side}_ghz = $&fghz
      echo margin_{$name}_{$side}_pct = $&margin
      if margin < low
        let low = margin
      end
    else
      echo ring_alone: band $band at VCTL $vc V gave fewer than $&nc rising crossings after $&settle s
      set failed = 1
    end
    destroy all
  end
end

if $failed = 1
  echo ring_alone: failed without margin_min_pct
  quit 1
end
echo margin_min_pct = $&low
.endc

.end
