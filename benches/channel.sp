* Channel insertion loss

* bench source, 50 ohm a side
VSP sourcep 0 dc 0 ac 0.5
VSN sourcen 0 dc 0 ac 0.5 180
RSP sourcep inp 50
RSN sourcen inn 50

* channel model
.include channel/channel.sp
XCHANNEL inp inn outp outn channel

* receiver load, 50 ohm a side
RLP outp 0 50
RLN outn 0 50

.control
ac lin 1 2.7e9 2.7e9

* differential gain with 1 V differential open-circuit drive
let sdd21 = 2 * (v(outp) - v(outn))
let loss_db = -db(sdd21)
print loss_db
.endc

.end
