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

* bit rate and measurement
* RATE is the bit rate in Gb/s (5.4, 2.7 or 1.62), which picks the ring's band for the clock.
* CURVE = 1 adds a ramp of the clock's phase through one UI after the two holds, for the detector's
* curve, RAMP long for each UI.
.param rate=5.4 curve=0 ramp=20n
.param ui={1 / (rate * 1e9)} window={14 * ui} spacing=1.3e-9
.param hold_a={2.3e-9 + window + 2 * spacing} hold_b={1.4e-9 + window + 2 * spacing}
.param centre_slope=0.0491
.param centre={centre_slope * rate} band={rate > 4 ? 2 : (rate > 2 ? 1 : 0)}
VRATE rate_value 0 {rate}
RRATE rate_value 0 1k
VCURVE curve_value 0 {curve}
RCURVE curve_value 0 1k
VRAMP ramp_length 0 {ramp}
RRAMP ramp_length 0 1k
VHOLDA hold_a_length 0 {hold_a}
RHOLDA hold_a_length 0 1k
VHOLDB hold_b_length 0 {hold_b}
RHOLDB hold_b_length 0 1k

* ring output at the band's frequency, with its phase set by THETA
* The ring itself is not simulated here, because its frequency at a held VCTL differs by up to 30%
* between corners and the data could not be placed against it before the run. Its output is
* rebuilt instead from the extracted ring in band 2 near 2.7 GHz at the four corners. The ring holds
* I (R + Ron) of its loads at 0.124 VCC in every band, so the output sits 0.060 VCC below VCC (within
* 5%) with a fundamental of 0.099 VCC peak differential (0.089 to 0.113 VCC over the corners), and its
* harmonics against the fundamental are the corners' mean. Bands 1 and 0 take the same shape, because
* each band's frequency is set by its load resistance against the same stage capacitance. The source
* impedance is the drawn load and switch of the band, so it follows the corner's rppd and PMOS.
* THETA is the clock's advance in UI. It holds the clock 0.1 UI late against the eye's estimated
* centre, then 0.1 UI early, and with CURVE it jumps to 0.3 UI early and ramps through 1.2 UI.
* At t = 0 it sits at the 5.4 Gb/s run's first phase, where the start points were taken, and moves to
* the first hold within 0.5 ns, so the clock path's latches start decided at every rate.
.param theta_start={centre_slope * 5.4 - 0.1}
.param ring_amplitude=0.099
.param ring_l={band == 2 ? 3.15e-6 : (band == 1 ? 3.8e-6 : 6.7e-6)} ring_w={band == 2 ? 2e-6 : 1e-6}
.param switch_w={band == 2 ? 24e-6 : (band == 1 ? 10e-6 : 5e-6)} switch_ng={band == 2 ? 4 : (band == 1 ? 2 : 1)}
VTHETA theta 0 pwl(0 {theta_start} 0.5n {centre - 0.1} {hold_a} {centre - 0.1} {hold_a + 100e-12} {centre + 0.1}
+ {hold_a + hold_b} {centre + 0.1} {hold_a + hold_b + 100e-12} {centre + 0.3}
+ {hold_a + hold_b + 100e-12 + 1.2 * ramp} {centre + 1.5})
BRINGP ringp_src 0 V = {vcc} * (0.940 + {ring_amplitude / 2} * (sin(pi * {rate * 1e9} * time + pi * v(theta))
+ + 0.070 * cos(3 * (pi * {rate * 1e9} * time + pi * v(theta))) - 0.032 * sin(5 * (pi * {rate * 1e9} * time + pi * v(theta)))
+ - 0.015 * cos(7 * (pi * {rate * 1e9} * time + pi * v(theta)))))
BRINGN ringn_src 0 V = {vcc} * (0.940 - {ring_amplitude / 2} * (sin(pi * {rate * 1e9} * time + pi * v(theta))
+ + 0.070 * cos(3 * (pi * {rate * 1e9} * time + pi * v(theta))) - 0.032 * sin(5 * (pi * {rate * 1e9} * time + pi * v(theta)))
+ - 0.015 * cos(7 * (pi * {rate * 1e9} * time + pi * v(theta)))))
XRRINGP ringp_src ringp_load 0 rppd w={ring_w} l={ring_l} b=0
XSRINGP ringp vccl ringp_load vcc sg13_lv_pmos w={switch_w} l=0.13u ng={switch_ng}
XRRINGN ringn_src ringn_load 0 rppd w={ring_w} l={ring_l} b=0
XSRINGN ringn vccl ringn_load vcc sg13_lv_pmos w={switch_w} l=0.13u ng={switch_ng}

* data from the second CTLE stage, 67 ohm a side at top level, 0.24 V swing
* The pattern is PRBS3 (1110010) at the bit rate with 30 ps edges, repeated every 7 UI.
VDP dp_src vcc pwl(0 0 {2.5 * ui - 15e-12} 0 {2.5 * ui + 15e-12} -0.24 {4.5 * ui - 15e-12} -0.24
+ {4.5 * ui + 15e-12} 0 {5.5 * ui - 15e-12} 0 {5.5 * ui + 15e-12} -0.24 {6.5 * ui - 15e-12} -0.24
+ {6.5 * ui + 15e-12} 0 {7 * ui} 0) r=0
RDP dp_src dp 67
VDN dn_src vcc pwl(0 -0.24 {2.5 * ui - 15e-12} -0.24 {2.5 * ui + 15e-12} 0 {4.5 * ui - 15e-12} 0
+ {4.5 * ui + 15e-12} -0.24 {5.5 * ui - 15e-12} -0.24 {5.5 * ui + 15e-12} 0 {6.5 * ui - 15e-12} 0
+ {6.5 * ui + 15e-12} -0.24 {7 * ui} -0.24) r=0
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

* Start the pump's summed collector node at its voltage at lock. In some mismatch samples a holding
* latch of the detector comes up with Y high, which leaves SUM near VCC with no current, and the node
* then took about 8 ns to come down, longer than the first hold.
.ic v(xcp.sum)={vcc - 0.55}

.control
set noaskquit

* pick this corner's operating point start
alterparam start_temp = $temp
reset

* pick the solver
* Use KLU at -40 C only, where the operating point converges by plain Newton steps and KLU gives the
* default solver's figures in about nine tenths of the time. At 27 C and 105 C the operating point goes
* through gmin or source stepping, where KLU can take another path to another start, and at tt that
* moved the offsets of two mismatch samples by 0.13 and 0.37 ps.
if $temp < 0
  option klu
end

* read the schedule
let rate = @vrate[dc] * 1e9
let curve = @vcurve[dc]
let ramp = @vramp[dc]
let hold_a = @vholda[dc]
let hold_b = @vholdb[dc]
let ui = 1 / rate
let tck = 2 * ui
let width = 14 * ui
let spacing = 1.3e-9
let step_time = hold_a + 50e-12
let hold_end = hold_a + hold_b
let ramp_start = hold_end + 100e-12
let stop = hold_end
if curve > 0.5
  let stop = ramp_start + 1.2 * ramp
end

* keep only the vectors the measurements read
* Keep the largest step at 5 ps, because 6 ps aborted a mismatch sample with a time step too small.
save v(dp) v(dn) v(ckp) v(ckn) i(vctl)
tran 1p $&stop 0 5p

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

* settled net current and clock phase at the end of each hold
* A window of 14 UI holds whole periods of the pattern and of the clock, so the ripple cancels.
* Three windows SPACING apart settle geometrically with the pump, and their ratio gives the final
* current. A ratio above 0.55 belongs to a drift far slower than the pump (at ss_hot the current
* of the first hold wanders by about 10% over its first 20 ns), which no short run can follow, so
* the last window stands then.
let hold_current = vector(2)
let hold_phase = vector(2)
let last_window = vector(2)
let settle_ratio = vector(2)
let split_total = 0
let k = 0
while k < 2
  let finish = hold_a
  if k > 0.5
    let finish = hold_end
  end
  let current_1 = 0
  let current_2 = 0
  let current_3 = 0
  let from = finish - width - 2 * spacing
  let to = finish - 2 * spacing
  meas tran current_1 avg i(vctl) from=$&from to=$&to
  let from = finish - width - spacing
  let to = finish - spacing
  meas tran current_2 avg i(vctl) from=$&from to=$&to
  let from = finish - width
  meas tran current_3 avg i(vctl) from=$&from to=$&finish
  let ratio = 0
  if abs(current_2 - current_1) > 1e-12
    let ratio = (current_3 - current_2) / (current_2 - current_1)
  end
  if ratio < 0 or ratio > 0.55
    let ratio = 0
  end
  let hold_current[k] = current_3 + (current_3 - current_2) * ratio / (1 - ratio)
  let last_window[k] = current_3
  let settle_ratio[k] = ratio

  * clock phase in the last window, from its rising and falling edges
  * Their mean leaves out the clock's duty error, which the detector splits between the even and odd samples.
  let centre = finish - width / 2
  let start = centre - tck
  let rise_a = -1
  let fall_a = -1
  meas tran rise_a when v(ckp)=v(ckn) rise=1 td=$&start
  meas tran fall_a when v(ckp)=v(ckn) fall=1 td=$&start
  if rise_a < 0 or fall_a < 0
    echo pdcp: failed: no clock edges around $&centre s
    quit 1
  end

  * Sign: a positive offset means the clock edge comes after the eye's centre.
  let rise_offset = rise_a - data_phase - ui / 2
  let rise_offset = rise_offset - ui * floor(rise_offset / ui + 0.5)
  let fall_offset = fall_a - data_phase - ui / 2
  let fall_offset = fall_offset - ui * floor((fall_offset - rise_offset) / ui + 0.5)
  let hold_phase[k] = (rise_offset + fall_offset) / 2 * 1e12
  let split_total = split_total + rise_offset - fall_offset
  let now_phase = hold_phase[k]
  let now_current = hold_current[k] * 1e6
  let last_current = current_3 * 1e6
  echo pdcp: hold ending $&finish s: clock $&now_phase ps from the eye centre, net $&now_current uA, last window $&last_current uA, ratio $&ratio
  let k = k + 1
end
let edge_split_ps = split_total / 2 * 1e12

* offset and gain from the line through the two holds
let slope = (hold_current[0] - hold_current[1]) / (hold_phase[0] - hold_phase[1])
if slope <= 0
  echo pdcp: failed: the net current does not rise with the clock phase between the holds
  quit 1
end
let offset = hold_phase[0] - hold_current[0] / slope
if abs(offset) > ui * 1e12 * 0.3
  echo pdcp: failed: the zero at $&offset ps lies outside the holds' reach
  quit 1
end
let gain_ua_per_ui = slope * ui * 1e18

* pump's own lag, the first moment of the step between the holds
* The area between the settled current and the response, over the step in current, is the delay of
* the current behind a slow ramp of the phase. The tail after the hold follows the last ratio.
let charge = 0
meas tran charge integ i(vctl) from=$&step_time to=$&hold_end
let ratio = settle_ratio[1]
let tail = 0
if ratio > 0
  let decay = -spacing / ln(ratio)
  let tail = (hold_current[1] - last_window[1]) * decay * exp(-width / (2 * decay))
end
let area = hold_current[1] * (hold_end - step_time) - charge + tail
let lag_ns = area / (hold_current[1] - hold_current[0]) * 1e9
if lag_ns <= 0
  echo pdcp: failed: the step between the holds gave no lag
  quit 1
end

* detector curve from the ramp, shifted back by the pump's lag
* The current lags the phase by LAG, and the phase falls by one UI in RAMP. The first 0.2 UI of the
* ramp, where the lag builds up, lies again at its end and is left out.
if curve > 0.5
  let shift = lag_ns * 1e-9 * ui / ramp * 1e12
  let first = ramp_start + 0.2 * ramp + width / 2
  let pairs = floor((stop - 0.1e-9 - width / 2 - first) / tck) + 1
  let phase_ps = vector(pairs)
  let current_ua = vector(pairs)
  let k = 0
  while k < pairs
    let centre = first + k * tck
    let from = centre - width / 2
    let to = centre + width / 2
    let current = 0
    meas tran current avg i(vctl) from=$&from to=$&to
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
    let phase_now = (rise_offset + fall_offset) / 2 * 1e12 + shift
    let phase_now = phase_now - ui * 1e12 * floor(phase_now / (ui * 1e12) + 0.5)
    let current_now = current * 1e6
    let phase_ps[k] = phase_now
    let current_ua[k] = current_now
    echo pdcp: clock $&phase_now ps from the eye centre, net $&current_now uA
    let k = k + 1
  end

  * write the curve with the phase rising
  echo * clock phase from the eye centre (ps), net current into VCTL (uA) > pdcp_curve.txt
  let k = 0
  while k < pairs
    let index = pairs - 1 - k
    let phase_now = phase_ps[index]
    let current_now = current_ua[index]
    echo $&phase_now $&current_now >> pdcp_curve.txt
    let k = k + 1
  end
end

echo "offset_ps = $&offset"
echo "gain_ua_per_ui = $&gain_ua_per_ui"
echo "edge_split_ps = $&edge_split_ps"
echo "lag_ns = $&lag_ns"
.endc

.end
