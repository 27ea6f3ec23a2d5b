* Thin-oxide terminal voltages across the lane at the highest supply

* The whole lane's operating point needs a firmer shunt than the header's to converge at ff_cold.
.option rshunt=1e8

* lane controls at the top rate with both pumps' codes as the lane runs them
.param rate1=1 rate0=0 band2=1 band1=0 band0=0 pd_en=1 icp2=0 icp1=0 icp0=1

* bench transmitter at its differential mean, behind the coupling capacitors
VTXP txp_source 0 0
RTXP txp_source txp_out 50
CTXP txp_out txp 100n
VTXN txn_source 0 0
RTXN txn_source txn_out 50
CTXN txn_out txn 100n

* blocks above the listed cells, the channel and the lane itself
.include ../circuits/pd_hogge.sp
.include ../circuits/div_cml2.sp
.include ../circuits/demux_cml.sp
.include ../circuits/des_1to5.sp
.include ../circuits/div_cmos.sp
.include ../channel/channel.sp
.include lane_netlist.sp
.include lane_words.sp

* Hold VCTL mid-range, as the filter carries it after acquisition. A source behind 1 Ohm holds it
* against the pumps.
VHOLD vctl_hold 0 0.6
RHOLD vctl_hold vctl 1

* Hold every node of ss_hot's generated lane start, to reach the stress point by continuation
* No plain operating point of the whole lane converges at 105 C and VCC 2.625 V. The holds keep the
* lane at ss_hot's start while a DC sweep raises VCC from 2.375 V, and let go over 15 decades on the
* way, to exactly zero at 2.625 V, so the sweep's last point is the free lane's own operating point.
* The gain is on only at 105 C. It takes the temperature rather than a node, because every node is
* at 0 V in the first iteration, where the holds must already be on.
.include start/lv_stress_holds.sp
Bhold_hot hold_hot 0 V = temper > 100 ? (v(vcc) > 2.62475 ? 0 : pow(10, -15 * min(max((v(vcc) - 2.375) / 0.25, 0), 1))) : 0

.control
* Turn off ngspice's transient operating point by giving it a zero step. Where gmin and source
* stepping fail at 105 C it crawls for 12 to 17 CPU minutes and then fails as well.
optran 1 1 1 0 1u 0

* VCC 2.625 V and VDD 1.26 V
set filetype = ascii
set corner_temp = $temp
let vhigh = 2.625
let dhigh = 1.26
alterparam vcc = $&vhigh
alterparam vdd = $&dhigh
reset

* raise VCC at 105 C from ss_hot's start, first, so that a run whose hot sweep fails stops there
* Steps of 2.5 mV stopped at 2.43 V at ss_hot, and steps of 1 mV reach the end there.
option temp = 105
dc VCC 2.375 2.625 0.001
write lv_dc_hot.raw
let reached = 0
let reached = v(vcc)[length(v(vcc)) - 1]
if reached < 2.6249
  echo lv_stress: the sweep of VCC at 105 C stopped before 2.625 V
  quit
end
if $corner_temp = 105
  write lv_dc_corner.raw
end
destroy all

* solve the corner's own temperature, where it differs, with the holds off
if $corner_temp <> 105
  option temp = $corner_temp
  op
  write lv_dc_corner.raw
  destroy all
end
.endc

.end
