Data crossing after long runs

* Supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
IBIAS vcc ib 100u

* Stream at 405 Mb/s: 31 ones, a lone zero, 31 ones, 31 zeros, a lone one, 31 zeros
.param ui=2.4691n edge=30p hi={vcc} lo={vcc-0.25}
VP sp 0 pwl(0 {hi} {31*ui} {hi} {31*ui+edge} {lo} {32*ui} {lo} {32*ui+edge} {hi}
+ {63*ui} {hi} {63*ui+edge} {lo} {94*ui} {lo} {94*ui+edge} {hi} {95*ui} {hi} {95*ui+edge} {lo})
VN sn 0 pwl(0 {lo} {31*ui} {lo} {31*ui+edge} {hi} {32*ui} {hi} {32*ui+edge} {lo}
+ {63*ui} {lo} {63*ui+edge} {hi} {94*ui} {hi} {94*ui+edge} {lo} {95*ui} {lo} {95*ui+edge} {hi})

* Demultiplexer output resistance
RP sp inp 1.2k
RN sn inn 1.2k

* Crossing under test, loaded by a shift flop
XC inp inn out ib vcc vdd 0 cml2cmos
XF out ck q vdd 0 tspc_dff
VCK ck 0 0

.control
* The PWL sources put a breakpoint at every edge, so a 25 ps step still resolves the crossing.
tran 25p 240n
* Sample a bit 0.7 UI after it starts, past the crossing's delay
meas tran last_one find v(out) at=75.80n
meas tran lone_zero find v(out) at=78.27n
meas tran last_zero find v(out) at=231.3n
meas tran lone_one find v(out) at=233.8n
let half = 0.5 * v(vdd)[0]
let errors = (last_one lt half) + (lone_zero gt half) + (last_zero gt half) + (lone_one lt half)
echo "crossing_errors = $&errors"
echo "crossing_lone_zero_v = $&lone_zero"
echo "crossing_lone_one_v = $&lone_one"
.endc
.end
