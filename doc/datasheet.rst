bierate receiver lane
=====================

bierate receives 5.4, 2.7 or 1.62 Gb/s NRZ from a pair of pads and delivers 20-bit words on a word
clock, which the control logic gathers into a 40-bit word. It is built on IHP SG13G2. The data path
and the clock are npn13G2 current-mode logic at 2.5 V, and the bias, pumps, crossings, deserializer
and dividers are 1.2 V CMOS. One four-stage differential ring covers all three rates at half the bit
rate, because each delay cell connects one of three rppd loads to its output nodes through an lv PMOS
switch. A half-rate linear (Hogge) detector retimes the data and drives the phase loop's charge pump.

This revision is a first cut on schematics. Every figure below comes from a schematic simulation in
ngspice with the kit's models, junction areas computed by the kit and estimated wire loads. No block
is drawn yet, and the C++ lane model, the IBIS files and the control logic are not built yet.

Operating conditions
--------------------

============================ ========================= ========================
Parameter                    Value                     Note
============================ ========================= ========================
VCC (CML)                    2.375 to 2.625 V          2.5 V nominal
VDD (CMOS)                   1.14 to 1.26 V            1.2 V nominal
Junction temperature         -40 to 105 C
Bit rates                    5.4, 2.7, 1.62 Gb/s       half-rate clock
Reference clock              135 MHz
============================ ========================= ========================

The sign-off corners are tt (1.2 V, 2.5 V, 27 C), ss_hot (1.14 V, 2.375 V, 105 C, resistors,
capacitors and HBTs at their worst case), ss_cold (as ss_hot at -40 C) and ff_cold (1.26 V, 2.625 V,
-40 C, best case).

Pins of the analog lane
-----------------------

========================= ========= =====================================================
Pin                       Direction Use
========================= ========= =====================================================
PADP, PADN                in        line input, 50 ohm to VTERM a side
REFCLK                    in        135 MHz reference for the frequency loop
RATE[1:0]                 in        00 = 1.62, 01 = 2.7, 10 = 5.4 Gb/s divide ratio
BAND[2:0]                 in        one-hot ring band, BAND2 for 5.4 Gb/s
PD_EN, PFD_EN             in        phase and frequency pump enables
FILTER_RST                in        holds VCTL at VSS
DES[19:0]                 out       20-bit word, changes on the rising edge of WCLK
WCLK, RCLK, DIVCLK        out       CK/10, CK/20 and the divided clock for the logic
VCC, VDD, VSS             supply
========================= ========= =====================================================

Bit order
---------

Each des_1to5 shifts on the CMOS CK2 edge that follows the falling edge of CK2I, and the word loads on
the rising edge of WCLK. DES[4:0] carry the even detector stream's A output, DES[9:5] the odd stream's A
output, DES[14:10] the even B output and DES[19:15] the odd B output, with bit 4 of each group the
oldest. In serial order, the oldest bits of a word are DES[19], DES[14], DES[9], DES[4], then DES[18],
DES[13], DES[8], DES[3], and so on to DES[15], DES[10], DES[5], DES[0]. The word boundary within the
serial stream depends on the state in which the dividers start, so the logic finds the alignment.

Results
-------

Every figure in this section comes from schematics. The lane figures come from
``signoff sim signoff/bierate.toml lane --corner CORNER`` on commit 434fdb2, one run a corner, which
counts 153 bits and so proves no low error rate. The block figures come from the whole
``signoff run signoff/bierate.toml`` on commit 001ba07, whose circuits and block benches are the same.
".." marks a corner at which the bench is not run.

The lane runs on commit 434fdb2 had not finished when this revision was written, so no lane
figure is given here. `signoff/pending` lists the lane rows as unmet.

============================================= ===== ====== ======= ======= ==================
Block figure                                  tt    ss_hot ss_cold ff_cold Limit
============================================= ===== ====== ======= ======= ==================
Ring margin at 0.81 GHz (%)                   30.7  15.3   36.4    16.4    at least 10
Ring margin at 1.35 GHz (%)                   31.0  15.9   36.2    18.7    at least 10
Ring margin at 2.7 GHz (%)                    26.9  18.2   34.7    18.4    at least 10
Ring smallest swing, VCTL 0 to 1.2 V (mV)     211   194    193     226     oscillates
Equaliser peaking at 2.7 GHz, two stages (dB) 14.2  12.5   15.9    15.4    no row
Equaliser largest Vce (V)                     1.34  1.27   1.40    1.46    at most 1.6
Equaliser largest forward Vbc (V)             0.26  0.24   0.27    0.28    at most 0.3
Pad and ESD capacitance at 2.7 GHz (fF)       209   227    223     191     at least 200 at tt
Termination (ohm)                             50.1  54.6   54.4    45.9    42.5 to 57.5
Crossing errors after 31 equal bits           0     0      0       0       0
Deserializer wrong bits                       ..    0      ..      0       0
Parallel-load hold at the flop pins (ps)      ..    113    ..      235     at least 50
Channel loss at 2.7 GHz (dB)                  14.00 ..     ..      ..      13.5 to 14.5
============================================= ===== ====== ======= ======= ==================

Power
-----

The lane's energy per bit is measured over the counted bits of the lane run, from VCC and VDD,
including the clock buffers, the dividers and the bias generator. The control logic is not in the
transistor lane and is not counted.

Limitations of this revision
----------------------------

- The transistor lane runs 5.4 Gb/s only. The other rates are covered by the ring's band margins.
- The lane run counts a few hundred bits, which proves no low error rate.
- The phase offset, the divider and frequency detector, jitter transfer, jitter tolerance and lock time
  are not measured yet. ``signoff/pending`` lists every open row with its reason.
