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

* solve 105 C first, so that a run whose hot point fails stops there
option temp = 105
op
let found = length(v(vcc))
if found > 0
  unlet found
  write lv_op_hot.raw
  if $corner_temp = 105
    write lv_op_corner.raw
  end
else
  echo lv_stress: the operating point at 105 C failed
  quit
end
destroy all

* solve the corner's own temperature, where it differs
if $corner_temp <> 105
  option temp = $corner_temp
  op
  let found = length(v(vcc))
  if found > 0
    unlet found
    write lv_op_corner.raw
  else
    echo lv_stress: the operating point at the corner's temperature failed
  end
  destroy all
end
.endc

.end
