Ring oscillator
===============

The lane clock comes from one four-stage differential HBT ring that covers all three rates at half the bit
rate. Each delay cell has a signal pair and a cross-coupled pair on the same loads. The share of the tail
current taken by the cross-coupled pair sets the delay, and VCTL moves that share. Each output node carries
three rppd loads, one a band, and each load is connected by its own lv PMOS switch at the output node. Only
the selected load hangs on the node, so the unused loads add the drain of an off switch and no resistance.
The idea follows the multi-rate VCO in *A 1.62/2.7/5.4 Gbps Clock and Data Recovery Circuit for
DisplayPort 1.2 with a single VCO* (section III.1, Multi-rate VCO), which selects one load of a CMOS delay
cell by the mode code.

Three subcircuits make the oscillator:

- ``vco_ring`` holds the four cells, the tail mirrors and the replica loop that sets the tail current.
- ``vco_bias`` turns VCTL into the split between the signal pairs and the cross-coupled pairs.
- ``band_drv`` shifts BAND2..0 to the switch gate levels.

Delay cell and band loads
-------------------------

The cells are direct-coupled, so CKP and CKN and every inner node sit at top level (VCC high). The signal
and cross-coupled pairs are npn13G2 with Nx=1, and their tails are hv NMOS mirrors, because the emitters sit
near 1.55 V at ff_cold. The ring is inverted by crossing CKP and CKN into the first cell.

========== ======================= ====================== ==================== ====================
Band       Load (rppd)             Switch (lv PMOS)       Ron / load           Tail per cell at tt
========== ======================= ====================== ==================== ====================
BAND2      2 um x 3.7 um, 513 ohm  24 um / 0.13 um, ng=4  17 to 22 %           0.48 mA
BAND1      1 um x 5.35 um, 1.44 k  10 um / 0.13 um, ng=2  15 to 19 %           0.18 mA
BAND0      1 um x 10.3 um, 2.72 k  5 um / 0.13 um         16 to 20 %           0.10 mA
========== ======================= ====================== ==================== ====================

The switch has its source at the rppd and its drain at the output node, and its n-well at VCC. Its gate is
at VCCL (on) or VCC (off), so no terminal pair sees more than VCC - VCCL = 1.2 V.

Tail current and swing
----------------------

A replica load in ``vco_ring`` sets the tail current. It is four cell loads in series with a switch of a
quarter width, one branch a band, gated by the same BANDG lines as the cells, so only the selected band's
replica conducts. An amplifier (npn level shifters into an hv NMOS pair) forces the bottom of the replica to
a reference 0.124 VCC below VCC, taken from an rppd divider. The replica then carries a quarter of one cell
tail, and I (R + Ron) stays at the reference in every band and at every corner, whatever the switch does.
A copy of the replica sink (``ITAIL``) feeds ``vco_bias``.

``vco_bias`` splits ``ITAIL`` in twentieths. Eleven always go to the signal pairs (``ISIG``). Nine go to a
degenerated hv PMOS pair on VCC, whose gates are VCTL and a 0.6 V reference (half of VDD, from two rppd).
Each PMOS has its well tied to its source, so the pair is fully steered just outside 0.35 to 0.85 V. The
VCTL side feeds the cross-coupled pairs (``ICC``), the reference side the signal pairs. A small always-on
leg (about 1 %) keeps the cross-coupled emitters from floating at high VCTL. The cross-coupled pairs never
get more than 9/11 of the signal pairs' current, so the ring can't latch at any VCTL from 0 to VDD. The
frequency rises with VCTL, so VCTL = 0 (filter reset) is the slowest end of every band.

Band driver
-----------

``band_drv`` has no latch. Each bit has an input inverter in the VDD domain, a weak lv PMOS pull-up from VCC,
and an hv NMOS pull-down through an hv PMOS whose gate sits one threshold below VCCL. The pull-down therefore
stops the shifted node just above VCCL at every corner. An output inverter (lv PMOS to VCC, hv NMOS to VCCL)
gives BANDG = VCCL while BAND is high. The static current from VCC and VCCL is a few microamperes.

Ports
-----

The bias nets between ``vco_bias`` and ``vco_ring`` differ from the first port list. ``ITAIL`` and
``ISTEER`` are replaced by four nets.

=========== ============ ==============================================================================
Subcircuit  Port         Use
=========== ============ ==============================================================================
vco_bias    VCTL         control voltage, 0.35 to 0.85 V for tuning, gate input only
vco_bias    BAND2..0     one-hot band select, CMOS levels, not used inside (kept for the port order)
vco_bias    ISIG, ICC    currents pushed into the ring's signal and cross-coupled tail mirrors
vco_bias    IREF         50 uA pushed into the ring's replica amplifier
vco_bias    ITAIL        replica current, sunk by the ring from the bias block's PMOS diode
vco_bias    IBIAS        100 uA from bias_gen into an hv NMOS diode
vco_ring    BANDG2..0    switch gates, VCC off and VCCL on
vco_ring    VCCL         not used inside (kept for the port order)
vco_ring    CKP, CKN     clock at top level, into clk_buf
band_drv    BAND2..0     one-hot band select, CMOS levels
band_drv    BANDG2..0    switch gates
=========== ============ ==============================================================================

The port orders are::

    vco_bias VCTL BAND2 BAND1 BAND0 ISIG ICC IREF ITAIL VCC VDD VSS IBIAS
    vco_ring ISIG ICC IREF ITAIL BANDG2 BANDG1 BANDG0 VCCL CKP CKN VCC VSS
    band_drv BAND2 BAND1 BAND0 BANDG2 BANDG1 BANDG0 VDD VCC VCCL VSS

Testbench
---------

``benches/ring.sp`` carries the ring with the lane's whole clock path: ``clk_buf``, the clock inputs of
``pd_hogge`` (with held data), ``div_cml2``, both ``demux_cml`` on CK2I and CK2Q, and ``cml2cmos`` on
CK2I. VCCL is an ideal VCC - 1.2 V through 100 ohm, BAND comes through 1 kOhm and VCTL through 2.5 kOhm, and
every IBIAS is an ideal 100 uA. A 25 ps current pulse into CKP starts each run alike. The bench runs nine
transients at a maximum step of 1 ps and measures three periods after start-up. It prints:

==================== ========================================================================================
Figure               Definition
==================== ========================================================================================
margin_r162_pct      min(f(0.85 V) / 0.81 GHz - 1, 1 - f(0.35 V) / 0.81 GHz) x 100, band 0
margin_r270_pct      the same at 1.35 GHz, band 1
margin_r540_pct      the same at 2.7 GHz, band 2
duty_pct             high time over period of CKP - CKN at the clk_buf output, band 2, VCTL = 0.6 V
osc_min_amp_mv       smallest peak differential amplitude at the ring output, band 2, VCTL 0, 0.35, 0.6,
                     0.85 and 1.2 V
==================== ========================================================================================

A figure is printed only when every measurement behind it ran. A run that finds fewer than four rising
crossings prints no figure for its band and no osc_min_amp_mv.

Results
-------

The frequency against VCTL at tt, with the ring driving the clock path, is:

====== ======== ======== ======== ======== ======== ======== ========
Band   0 V      0.35 V   0.5 V    0.6 V    0.7 V    0.85 V   1.2 V
====== ======== ======== ======== ======== ======== ======== ========
BAND2  1.891    1.986    2.510    3.051    3.533    4.030    4.150
BAND1  0.925    0.937    1.133    1.476    1.787    2.022    2.038
BAND0  0.559    0.563    0.654    0.880    1.096    1.221    1.226
====== ======== ======== ======== ======== ======== ======== ========

Frequencies are in GHz. The curve rises monotonically and flattens outside about 0.4 to 0.8 V, where the
steering pair saturates. The gain at the target frequency is about 5.4 GHz/V in BAND2, 3.4 GHz/V in BAND1 and
2.2 GHz/V in BAND0, and its mean over 0.35 to 0.85 V is 4.1, 2.2 and 1.3 GHz/V.

The band edges are f(0.35 V) and f(0.85 V) in GHz, with the margin of each band:

========= ================== ================== ================== =================================
Corner    BAND0 (0.81 GHz)   BAND1 (1.35 GHz)   BAND2 (2.7 GHz)    Margins r162 / r270 / r540 (%)
========= ================== ================== ================== =================================
tt        0.560 / 1.210      0.931 / 2.002      1.973 / 3.997      30.8 / 31.0 / 26.9
ss_hot    0.462 / 0.940      0.799 / 1.612      1.773 / 3.219      16.0 / 19.4 / 19.2
ss_cold   0.514 / 1.149      0.855 / 1.913      1.775 / 3.786      36.6 / 36.7 / 34.3
ff_cold   0.676 / 1.550      1.096 / 2.524      2.203 / 4.892      16.5 / 18.8 / 18.4
========= ================== ================== ================== =================================

The tt and ff_cold rows come from the testbench with the delivered clk_buf, pd_hogge, div_cml2, demux_cml
and cml2cmos. The ss_hot and ss_cold rows and the table of frequency against VCTL come from the same
testbench with capacitive stand-ins for the detector, divider and demultiplexer clock inputs and a one-stage
stand-in for clk_buf, which runs the ring 1 to 2 % faster than the delivered blocks. The lowest end at
ff_cold and the highest end at ss_hot limit every band.

The ss_hot edges of BAND1 and the low edge of BAND2 were measured before the 1 % leg on the cross-coupled
pairs was added. That leg lowers the frequency by about 2 %.

The ring oscillates at VCTL 0, 0.35, 0.6, 0.85 and 1.2 V in BAND2 at tt, ss_cold and ff_cold. The smallest
peak differential amplitude is 193 mV (ss_cold, 1.2 V), and the largest is 312 mV (ff_cold, 0 V). The duty
cycle at the clk_buf output is 50.0 % without mismatch.

========= ============== ============== ==============
Corner    Ron / R BAND2  Ron / R BAND1  Ron / R BAND0
========= ============== ============== ==============
tt        102 / 513 ohm  249 / 1445     501 / 2716
ss_hot    126 / 567      307 / 1601     617 / 3021
ss_cold   111 / 558      268 / 1572     538 / 2957
ff_cold   78 / 463       190 / 1300     384 / 2433
========= ============== ============== ==============

At tt in BAND2 and VCTL = 0.6 V, the three subcircuits draw 2.72 mA from VCC and 58 uA from VDD, 6.9 mW.
The four cells take 1.93 mA of that. The testbench costs about 3 CPU minutes a corner with the stand-ins and
8 (tt) to 13 (ff_cold) CPU minutes with the delivered clock path, that is 40 to 150 s a transient.

Failures met during design
--------------------------

*The band driver latched the wrong way.* The first ``band_drv`` was a latch (lv PMOS to VCC, hv NMOS to
VCCL) written through hv PMOS cascodes with their gates at VCCL. A cascode stops its node at VCCL + |Vth|,
about 0.8 V above VCCL, where the other side's hv NMOS still conducts, so BANDG2 stayed at VCC with BAND2
high. The cascode gates now sit one threshold below VCCL, from a diode-connected hv PMOS, and the latch was
replaced by a weak pull-up, so the operating point is unique.

*An .ic on the ring nodes broke the operating point.* With the ring outputs held by .ic, the first Newton
step put the HBT bases 2.4 V above emitters that still sat at 0 V, and the self-heating node of the VBIC
model went to NaN. A .nodeset on the emitters helped at some corners only. The testbench now starts the ring
with a 25 ps current pulse into CKP.

*The steering pair was too soft.* With the PMOS wells at VCC, 4 um devices and 5 kOhm of degeneration, the
pair steered from 12 % to 88 % over VCTL 0 to 1.2 V, which gave a tuning ratio of 1.44 within 0.35 to 0.85 V.
The ring's frequency at a fixed VCTL moves by 1.3 (slow end) to 1.5 (fast end) from ss_hot to ff_cold, so
about 1.9 is needed. The wells are now tied to the sources, the devices are 40 um wide with about 330 ohm of
degeneration, and the steered share grew from 30 % to 45 % of the tail.

*The cross-coupled emitters floated at full steering.* With no current left in the cross-coupled pairs at
VCTL = 1.2 V, their emitter nodes had no defined voltage and the operating point failed at ss_cold. A long
PMOS leg now keeps about 1 % of the tail on those pairs.

*Floating stand-in outputs.* Stand-in loads made of capacitors only left the detector and demultiplexer
outputs without a DC path, and the operating point failed. The stand-ins now hold their outputs through
resistors. The delivered blocks drive these nets themselves.
