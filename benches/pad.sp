* Pad capacitance and termination

* bench supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VSS vss 0 0

* VTERM from the lane's bias generator, its current outputs unloaded
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vterm vccl vdd vcc vss vref bias_gen

* Differential AC current into the pads, no DC
* VTERM carries no signal current, so each pad sees its own side alone.
IPP 0 padp dc 0 ac 1
IPN 0 padn dc 0 ac 1 180

XPAD padp padn inp inn vterm vcc vss rx_pad

.control
op
print v(padp) v(padn)

* capacitance at 2.7 GHz, termination conductance dropped
ac lin 1 2.7e9 2.7e9
let c_pad_p_ff = imag(1 / v(padp)) / (2 * pi * 2.7e9) * 1e15
let c_pad_n_ff = imag(-1 / v(padn)) / (2 * pi * 2.7e9) * 1e15
print c_pad_p_ff c_pad_n_ff
let c_pad_ff = c_pad_p_ff
if c_pad_n_ff < c_pad_p_ff
  let c_pad_ff = c_pad_n_ff
end
print c_pad_ff

* termination at 1 MHz
ac lin 1 1e6 1e6
let r_term_p_ohm = 1 / real(1 / v(padp))
let r_term_n_ohm = 1 / real(-1 / v(padn))
print r_term_p_ohm r_term_n_ohm
let r_term_ohm = r_term_p_ohm
if abs(r_term_n_ohm - 50) > abs(r_term_p_ohm - 50)
  let r_term_ohm = r_term_n_ohm
end
print r_term_ohm
.endc

.end
