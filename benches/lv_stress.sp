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
* against the pumps, so both temperatures are plain operating points.
VHOLD vctl_hold 0 0.6
RHOLD vctl_hold vctl 1

.control
* VCC 2.625 V and VDD 1.26 V at 105 C and at the corner's own temperature
set failed = 0
let vhigh = 2.625
let dhigh = 1.26
alterparam vcc = $&vhigh
alterparam vdd = $&dhigh
reset
set filetype = ascii
op
write lv_op_corner.raw

* reuse the corner's operating point when the corner is already at 105 C
if $temp = 105
  write lv_op_hot.raw
else
  destroy all
  option temp = 105
  op
  write lv_op_hot.raw
end
destroy all
.endc

.end
