Detector and pump phase offset

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}

* bias
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc 0 vref bias_gen

* pump controls from the logic, through its output resistance
* The default is the lowest code that the logic runs (ICP_BAND2 and ICP_BAND0), where the pump is
* slowest and the charge of each edge weighs most against I.
.param icp2=0 icp1=0 icp0=1
VICP2 icp2_drive 0 {icp2*vdd}
RICP2 icp2_drive icp2 1k
VICP1 icp1_drive 0 {icp1*vdd}
RICP1 icp1_drive icp1 1k
VICP0 icp0_drive 0 {icp0*vdd}
RICP0 icp0_drive icp0 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* ring output, 2.7 GHz, with its phase ramped
* The ring itself is not simulated here, because its frequency at a held VCTL differs by up to 30%
* between corners and the data could not be placed against it before the run. Its output is
* rebuilt instead from the extracted ring in band 2 near 2.7 GHz at the four corners. The ring holds
* I (R + Ron) of its loads at 0.124 VCC, so the output sits 0.060 VCC below VCC (within 5%) with a
* fundamental of 0.099 VCC peak differential (0.089 to 0.113 VCC over the corners), and its
* harmonics against the fundamental are the corners' mean. The source impedance is the drawn
* band-2 load and its switch, so it follows the corner's rppd and PMOS.
* THETA is the clock's advance in UI. It holds for SETTLE, ramps the clock edge from about 0.5 UI
* late to 0.5 UI early in RAMP and returns at the same rate. RAMP is ten times the pump's own time
* constant, because the fit within 0.15 UI of the zero reaches to 0.35 RAMP from the turning point,
* where the lag's reversal has to have died out (at 15 ns the gain read 5% low at ss_hot).
.param ramp=20n settle=0 ring_amplitude=0.099
VRAMP ramp_length 0 {ramp}
RRAMP ramp_length 0 1k
VSETTLE settle_length 0 {settle}
RSETTLE settle_length 0 1k
VTHETA theta 0 pwl(0 -0.35 {settle} -0.35 {settle+ramp} 0.65 {settle+2*ramp} -0.35)
BRINGP ringp_src 0 V = {vcc} * (0.940 + {ring_amplitude / 2} * (sin(2 * pi * 2.7e9 * time + pi * v(theta))
+ + 0.070 * cos(3 * (2 * pi * 2.7e9 * time + pi * v(theta))) - 0.032 * sin(5 * (2 * pi * 2.7e9 * time + pi * v(theta)))
+ - 0.015 * cos(7 * (2 * pi * 2.7e9 * time + pi * v(theta)))))
BRINGN ringn_src 0 V = {vcc} * (0.940 - {ring_amplitude / 2} * (sin(2 * pi * 2.7e9 * time + pi * v(theta))
+ + 0.070 * cos(3 * (2 * pi * 2.7e9 * time + pi * v(theta))) - 0.032 * sin(5 * (2 * pi * 2.7e9 * time + pi * v(theta)))
+ - 0.015 * cos(7 * (2 * pi * 2.7e9 * time + pi * v(theta)))))
XRRINGP ringp_src ringp_load 0 rppd w=2u l=3.15u b=0
XSRINGP ringp vccl ringp_load vcc sg13_lv_pmos w=24u l=0.13u ng=4
XRRINGN ringn_src ringn_load 0 rppd w=2u l=3.15u b=0
XSRINGN ringn vccl ringn_load vcc sg13_lv_pmos w=24u l=0.13u ng=4

* data from the second CTLE stage, 67 ohm a side at top level, 0.24 V swing
* The pattern is PRBS3 (1110010) at 5.4 Gb/s with 30 ps edges, repeated every 7 UI.
VDP dp_src vcc pwl(0 0 447.96p 0 477.96p -0.24 818.33p -0.24 848.33p 0 1003.52p 0 1033.52p -0.24
+ 1188.70p -0.24 1218.70p 0 1296.30p 0) r=0
RDP dp_src dp 67
VDN dn_src vcc pwl(0 -0.24 447.96p -0.24 477.96p 0 818.33p 0 848.33p -0.24 1003.52p -0.24 1033.52p 0
+ 1188.70p 0 1218.70p -0.24 1296.30p -0.24) r=0
RDN dn_src dn 67

* blocks above the listed cells
.include circuits/pd_hogge.sp
.include circuits/div_cml2.sp

* clock path as in the lane
Xclkbuf ringp ringn ckp ckn corp corn ib6 vcc 0 clk_buf
Xdiv ckp ckn ck2ip ck2in ck2qp ck2qn ib7 vcc 0 div_cml2

* detector and pump, VCTL held
Xpd dp dn ckp ckn xp xn yp yn q0p q0n q1p q1n ib2 vcc 0 pd_hogge
Xcp xp xn yp yn en icp2 icp1 icp0 ib3 vctl vcc vdd 0 cp_hogge
VCTL vctl 0 {vctl}

* input latches of both demultiplexers, clocked as in the lane, load the streams
XDEA q0p q0n ck2qn ck2qp dea_p dea_n ib8 vcc 0 cml_latch weight=2 follower=1
XDEB q0p q0n ck2qp ck2qn deb_p deb_n ib8 vcc 0 cml_latch weight=2 follower=1
XDOA q1p q1n ck2in ck2ip doa_p doa_n ib9 vcc 0 cml_latch weight=2 follower=1
XDOB q1p q1n ck2ip ck2in dob_p dob_n ib9 vcc 0 cml_latch weight=2 follower=1
XMDE ib8 ib8 0 0 sg13_lv_nmos w=10u l=1u
XMDO ib9 ib9 0 0 sg13_lv_nmos w=10u l=1u

* later demultiplexer latches and the clock crossing, as estimated pin loads
CDEAP dea_p 0 10f
CDEAN dea_n 0 10f
CDEBP deb_p 0 10f
CDEBN deb_n 0 10f
CDOAP doa_p 0 10f
CDOAN doa_n 0 10f
CDOBP dob_p 0 10f
CDOBN dob_n 0 10f
CK2IP ck2ip 0 15f
CK2IN ck2in 0 15f
CK2QP ck2qp 0 15f
CK2QN ck2qn 0 15f

* Start the operating point by plain Newton steps from every node of the tt solution, with each
* holding latch of the clock path decided. From gmin stepping the divider comes out balanced without
* mismatch, and in some mismatch samples the stepping fails where it has to leave that balance.
.option gmin=1e-10
.include benches/start/pdcp_nodesets.sp

.control
set noaskquit

* pick this corner's operating point start
alterparam start_temp = $temp
reset

* keep only the vectors the measurements read
* The run stops once the last window's clock edges are in, before the ramp ends. Keep the
* largest step at 5 ps, because 6 ps aborted a mismatch sample with a time step too small.
let ramp = @vramp[dc]
let settle = @vsettle[dc]
let stop = settle + 2 * ramp - 0.4e-9
save v(dp) v(dn) v(ckp) v(ckn) i(vctl)
tran 1p $&stop 0 5p

let ui = 1 / 5.4e9
let tck = 2 * ui
let apex = settle + ramp
let width = 7 * tck

* find the data crossing phase at the detector input
let total = 0
let lowest = 1
let highest = -1
let count = 0
while count < 8
  let after = 2e-9 + count * 1.3e-9
  let tx = -1
  meas tran tx when v(dp)=v(dn) cross=1 td=$&after
  if tx < 0
    echo pdcp: failed: no data crossing after $&after s
    quit 1
  end
  let phase = tx - ui * floor(tx / ui)
  let total = total + phase
  if phase < lowest
    let lowest = phase
  end
  if phase > highest
    let highest = phase
  end
  let count = count + 1
end
let data_phase = total / 8
if highest - lowest > 5e-12
  echo pdcp: failed: data crossings spread over $&lowest to $&highest s
  quit 1
end

* average the current over 7 CK periods in windows mirrored about the apex
* The pump's output lags its static curve by its time constant. The lag has opposite signs
* on the two passes, so the mean of the two windows of a pair is the static current.
let pairs = floor((ramp - 0.4e-9 - width / 2) / tck - 0.5) + 1
let phase_ps = vector(pairs)
let current_ua = vector(pairs)
let lag_ua = vector(pairs)
let split_total = 0
let k = 0
while k < pairs
  let x = (k + 0.5) * tck
  let side = 0
  while side < 2
    let centre = apex - x
    if side > 0.5
      let centre = apex + x
    end
    let from = centre - width / 2
    let to = centre + width / 2
    let current = 0
    meas tran current avg i(vctl) from=$&from to=$&to

    * clock phase at the window's centre, from the rising and the falling edges around it
    * Each edge type is interpolated to the centre, and their mean leaves out the clock's
    * duty error, which the detector splits between the even and odd samples.
    let start = centre - tck
    let rise_a = -1
    let rise_b = -1
    let fall_a = -1
    let fall_b = -1
    meas tran rise_a when v(ckp)=v(ckn) rise=1 td=$&start
    meas tran rise_b when v(ckp)=v(ckn) rise=2 td=$&start
    meas tran fall_a when v(ckp)=v(ckn) fall=1 td=$&start
    meas tran fall_b when v(ckp)=v(ckn) fall=2 td=$&start
    if rise_a < 0 or rise_b < 0 or fall_a < 0 or fall_b < 0
      echo pdcp: failed: no clock edges around $&centre s
      quit 1
    end

    * Sign: a positive offset means the clock edge comes after the eye's centre.
    let rise_oa = rise_a - data_phase - ui / 2
    let rise_oa = rise_oa - ui * floor(rise_oa / ui + 0.5)
    let rise_ob = rise_b - data_phase - ui / 2
    let rise_ob = rise_ob - ui * floor((rise_ob - rise_oa) / ui + 0.5)
    let rise_offset = rise_oa + (rise_ob - rise_oa) * (centre - rise_a) / (rise_b - rise_a)
    let fall_oa = fall_a - data_phase - ui / 2
    let fall_oa = fall_oa - ui * floor((fall_oa - rise_offset) / ui + 0.5)
    let fall_ob = fall_b - data_phase - ui / 2
    let fall_ob = fall_ob - ui * floor((fall_ob - fall_oa) / ui + 0.5)
    let fall_offset = fall_oa + (fall_ob - fall_oa) * (centre - fall_a) / (fall_b - fall_a)
    let edge_offset = (rise_offset + fall_offset) / 2
    let split_total = split_total + rise_offset - fall_offset
    if side < 0.5
      let offset_early = edge_offset
      let i_early = current
    else
      let offset_late = edge_offset
      let i_late = current
    end
    let side = side + 1
  end

  * pair the two passes
  let offset_late = offset_late - ui * floor((offset_late - offset_early) / ui + 0.5)
  let phase_now = (offset_early + offset_late) / 2 * 1e12
  let current_now = (i_early + i_late) / 2 * 1e6
  let lag_now = (i_early - i_late) / 2 * 1e6
  let phase_ps[k] = phase_now
  let current_ua[k] = current_now
  let lag_ua[k] = lag_now
  echo pdcp: clock $&phase_now ps from the eye centre, net $&current_now uA, lag $&lag_now uA
  let k = k + 1
end
let edge_split_ps = split_total / (2 * pairs) * 1e12

* find the stable zero, where the current rises with the phase
let best = ui * 1e12
let offset = 1e9
let k = 0
while k < pairs - 1
  let p0 = phase_ps[k]
  let p1 = phase_ps[k + 1]
  let c0 = current_ua[k]
  let c1 = current_ua[k + 1]
  if c0 * c1 <= 0 and c0 <> c1 and (c1 - c0) * (p1 - p0) > 0 and abs(p0) < ui * 1e12 * 0.45
    let zero = p0 - c0 * (p1 - p0) / (c1 - c0)
    if abs(zero) < best
      let best = abs(zero)
      let offset = zero
    end
  end
  let k = k + 1
end
if offset > 1e8
  echo pdcp: failed: the net current has no rising zero within 0.45 UI of the eye centre
  quit 1
end

* fit the slope within 0.15 UI of the zero
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let lag_total = 0
let k = 0
while k < pairs
  let dx = phase_ps[k] - offset
  if abs(dx) < ui * 1e12 * 0.15
    let n = n + 1
    let lag_total = lag_total + lag_ua[k]
    let sx = sx + dx
    let sy = sy + current_ua[k]
    let sxx = sxx + dx * dx
    let sxy = sxy + dx * current_ua[k]
  end
  let k = k + 1
end
if n < 3
  echo pdcp: failed: fewer than three windows near the zero
  quit 1
end
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let gain_ua_per_ui = slope * ui * 1e12

* pump's own time constant from the same windows
* The two passes differ by twice gain x tau x ramp rate, and the ramp moves one UI in RAMP.
let lag_ns = lag_total / n / gain_ua_per_ui * ramp * 1e9

* write the curve with the phase rising
echo * clock phase from the eye centre (ps), net current into VCTL (uA) > pdcp_curve.txt
let k = 0
while k < pairs
  let index = k
  if phase_ps[1] > phase_ps[pairs - 2]
    let index = pairs - 1 - k
  end
  let phase_now = phase_ps[index]
  let current_now = current_ua[index]
  echo $&phase_now $&current_now >> pdcp_curve.txt
  let k = k + 1
end

echo "offset_ps = $&offset"
echo "gain_ua_per_ui = $&gain_ua_per_ui"
echo "edge_split_ps = $&edge_split_ps"
echo "lag_ns = $&lag_ns"
.endc

.end
