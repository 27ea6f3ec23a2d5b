bierate receiver lane
=====================

bierate receives 5.4, 2.7 or 1.62 Gb/s NRZ from a pair of pads and delivers 20-bit words on a word
clock, which the control logic gathers into a 40-bit word. It is built on IHP SG13G2. The data path
and the clock are npn13G2 current-mode logic at 2.5 V, and the bias, pumps, crossings, deserializer
and dividers are 1.2 V CMOS. One four-stage differential ring covers all three rates at half the bit
rate, because each delay cell connects one of three rppd loads to its output nodes through an lv PMOS
switch. A half-rate linear (Hogge) detector retimes the data and drives the phase loop's charge pump.

The ring (``vco_ring``) is drawn in KLayout from the kit's PCells, checked by DRC and LVS and extracted
for wiring capacitance, and every transistor bench simulates the extracted ring. The other blocks are
schematics, simulated in ngspice with the kit's models, junction areas computed by the kit and estimated
wire loads. The ring's rows below therefore come from the extracted layout, the lane's rows from the lane
with the extracted ring and the other blocks' schematics, and the other block rows from schematics. The
jitter and lock figures come from the C++ lane model, whose parameters are block simulations at the same
corner with the extracted ring. The IBIS file, the IBIS-AMI library and the logic's OpenROAD flow are not
built yet.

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
ICP[2:0]                  in        phase pump current, I = 0.3125 uA x (3 + code) at 27 C
PD_EN, PFD_EN             in        phase and frequency pump enables
FILTER_RST                in        holds VCTL at VSS
DES[19:0]                 out       20-bit word, changes on the rising edge of WCLK
WCLK, RCLK, DIVCLK        out       CK/10, CK/20 and the divided clock for the logic
VCC, VDD, VSS             supply
========================= ========= =====================================================

Bit order
---------

The even detector stream (Q0) is demultiplexed on CK2Q and the odd stream (Q1) on CK2I, so each
demultiplexer samples its stream in the middle of its two-UI valid window. The clock's cml2cmos takes
CK2Q crossed, so the CMOS CK2 rises on the falling edge of CK2Q, in the four streams' common window.
DES[4:0] carry the even stream's A output, DES[9:5] the odd A output, DES[14:10] the even B output and
DES[19:15] the odd B output, with bit 4 of each group the oldest. Each shift stage holds, oldest first,
even B, odd B, even A and odd A, so in serial order a word reads DES[14], DES[19], DES[4], DES[9], then
DES[13], DES[18], DES[3], DES[8], and so on to DES[10], DES[15], DES[0], DES[5]. The lane bench found this
order from its tt run, on which only this one of the 24 stream orders gives no error. The word boundary
depends on the state in which the dividers start, so the logic finds the alignment.

Results
-------

The tables of this section come from one whole CI run (``.ci/run`` on a clean clone of commit bd7ecdc,
with the lock beside it), one run a corner. Each lane run counts 127 PRBS7 bits after 32 settling bits,
which proves no low error rate. The lane starts from the loop's own rest point with the phase pump on at
code 1, the code that the logic runs at 5.4 Gb/s, and with the duty-cycle corrector at its preset (see
``doc/notes/lane.rst``).

============================================= ======= ======= ======= ======= ====================
Lane at 5.4 Gb/s (extracted ring)             tt      ss_hot  ss_cold ff_cold Limit
============================================= ======= ======= ======= ======= ====================
Wrong bits of counted bits                    0/127   0/127   0/127   0/127   0
Eye width at the detector input (UI)          0.733   0.708   0.696   0.729   at least 0.6
Eye height (mVppd)                            489     447     492     521     at least 60
Sampling margin (mV)                          244     219     246     261     no row
Clock edge to nearest data crossing (UI)      0.36    0.26    0.32    0.34    no row
Half-rate clock duty (%)                      50.99   50.80   50.88   50.92   47 to 53
Energy (pJ/bit)                               14.9    12.4    12.5    18.1    at most 20 at tt
VCTL drift over the counted bits (mV)         0.75    0.91    0.41    0.39    no row
Lane CPU time, presets included (s)           731     1907    1023    1589    no row
============================================= ======= ======= ======= ======= ====================

The block figures come from the same run. The six ring rows come from the extracted layout and the other
rows from schematics. ".." marks a corner at which the bench does not run or its rows are not judged.

============================================= ============= ============= ============= ============= ==================
Block figure                                  tt            ss_hot        ss_cold       ff_cold       Limit
============================================= ============= ============= ============= ============= ==================
Ring margin at 0.81 GHz (%)                   30.9          23.4          39.3          18.1          at least 10
Ring margin at 1.35 GHz (%)                   30.7          22.4          38.8          18.6          at least 10
Ring margin at 2.7 GHz (%)                    26.5          22.7          35.6          14.7          at least 10
Ring duty at the detector clock (%)           49.82         49.83         49.79         49.74         47 to 53
Ring pushing by VDD / VCC (MHz/V)             0.5 / 217     0.4 / 255     0.2 / 266     0.8 / 52      no row
Pump current I at code 1 (uA)                 1.37          1.42          1.01          1.30          no row
VCTL step at pump enable (mV)                 0.003         0.026         0.004         0.004         at most 1
Detector and pump offset, VCTL 0.35 V (ps)    -0.58         -0.47         -0.62         -0.66         within 10
Detector and pump offset, VCTL 0.85 V (ps)    -0.40         -0.28         -0.40         -0.42         within 10
Demultiplexer setup, worst sampler (ps)       191.2         193.2         191.3         189.3         at least 46
Demultiplexer hold, worst sampler (ps)        178.7         176.4         178.6         180.6         at least 46
Shift setup / hold at the flop pins (ps)      ..            280 / 248     ..            215 / 317     at least 50
Parallel-load setup / hold (ps)               ..            584 / 99      ..            480 / 230     at least 50
Divide ratios at 1.62 / 2.7 / 5.4 Gb/s        6 / 10 / 20   6 / 10 / 20   6 / 10 / 20   6 / 10 / 20   6 / 10 / 20
Equaliser largest Vce (V)                     1.34          1.27          1.40          1.46          at most 1.6
Equaliser largest forward Vbc (V)             0.26          0.24          0.27          0.28          at most 0.3
Pad and ESD capacitance at 2.7 GHz (fF)       209           227           223           191           at least 200 at tt
Termination (ohm)                             50.1          54.6          54.4          45.9          42.5 to 57.5
Crossing errors after 31 equal bits           0             0             0             0             0
Largest thin-oxide terminal voltage (V)       ..            failed        ..            failed         at most 1.32
Channel loss at 2.7 GHz (dB)                  14.00         ..            ..            ..            13.5 to 14.5
============================================= ============= ============= ============= ============= ==================

The deserializer bench runs at ss_hot and ff_cold only, where its rows are judged. The thin-oxide stress
bench's whole-lane operating point fails at 105 C under ``signoff sim`` with the corrector in the lane, so
its row has no value (``signoff/pending``). A DC sweep of VCC that releases holds on every node of the
lane's start reached that point when ngspice ran the deck with the holds on the drawn ring's inner nodes
named as generated, and gave 1.262 V at ss_hot and 1.268 V for the ff sections at 105 C (schematic, with
the extracted ring), but signoff writes those names flat, so under signoff the sweep's first point fails
(``doc/notes/lane.rst``). The detector and pump offset with mismatch at 5.4 Gb/s and code 1 (20 samples at tt,
both ends of VCTL) lies within -8.14 to +1.76 ps in all 40 runs. At 1.62 Gb/s, where the logic also runs code 1,
samples fail the 10 ps limit, and the same 20 samples read -21.74 to +8.95 ps with samples 3 and 11 outside it
at both ends of VCTL (schematic blocks, ``signoff sim`` of bench ``pdcp`` on commit 320be81).

The clock duty with mismatch (10 samples at tt, bench ``duty``, extracted ring, corrector at its preset)
lies within 48.78 to 51.25%. Before the corrector the same samples spread from 46.19 to 50.90%.

======== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Sample   1       2       3       4       5       6       7       8       9       10
======== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Duty (%) 49.97   50.17   49.92   48.78   49.70   51.25   50.12   48.93   49.85   50.84
======== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

Lane model
----------

The model's figures come from the ``blocks`` bench of the same CI run, which simulates the blocks at the
corner with the extracted ring, writes the model's parameters and runs the model and the logic around it.
The tolerance is an estimate at an error rate of 1e-9 over 0.42 to 1.4 million simulated bits a figure,
assuming 0.02 UI rms random jitter on each eye edge, 10 ps of detector offset and 3% of duty error in the
worst of their four sign combinations, and no amplitude noise.

============================================= ===================== ===================== ===================== ===================== ====================
Lane model                                    tt                    ss_hot                ss_cold               ff_cold               Limit
============================================= ===================== ===================== ===================== ===================== ====================
Jitter transfer, 5.4 / 2.7 / 1.62 Gb/s (MHz)  9.16 / 8.59 / 4.05    7.73 / 8.40 / 4.25    8.51 / 8.71 / 4.45    8.12 / 9.95 / 5.00    7-13, 7-13, 3.78-7.02
Peaking, 5.4 / 2.7 / 1.62 Gb/s (dB)           2.0 / 2.2 / 3.7       2.0 / 1.9 / 3.0       1.9 / 1.9 / 2.9       2.6 / 2.3 / 3.7       no row
Tolerance at 20 MHz (UIpp)                    0.29 / 0.44 / 0.57    0.28 / 0.45 / 0.56    0.27 / 0.44 / 0.55    0.29 / 0.42 / 0.55    at least 0.2
Tolerance at 100 MHz (UIpp)                   0.35 / 0.53 / 0.55    0.33 / 0.54 / 0.56    0.32 / 0.53 / 0.55    0.34 / 0.51 / 0.54    at least 0.2
Tolerance at 100 MHz, 5.4 Gb/s (UIpp)         0.354                 0.328                 0.324                 0.337                 at least 0.3 (stretch)
Lock from reset, every rate (us)              43.7                  43.7                  43.7                  43.7                  at most 60
Eye width at the detector input (UI)          0.752                 0.713                 0.723                 0.755                 no row
Sampling margin (mV)                          233                   208                   239                   254                   no row
============================================= ===================== ===================== ===================== ===================== ====================

The jitter transfer rows are met at every corner with one pump code for each band (1, 3 and 1 at 5.4,
2.7 and 1.62 Gb/s, the logic's reset values), with the detector's gain, offset and lag measured at each
band's own bit rate and code. The stretch tolerance of 0.3 UIpp at 100 MHz and 5.4 Gb/s is met at every
corner. The eye and margin rows above come from the model alone with the lane's PRBS7 pattern. Against
the transistor lane the eye width differs by +2.6, +0.8, +3.9 and +3.6% and the sampling margin by -4.6,
-4.7, -3.0 and -2.8% at tt, ss_hot, ss_cold and ff_cold, within the 20% of the agreement rows.

Drawn ring
----------

``vco_ring`` is drawn in KLayout from the kit's PCells by ``layout/vco_ring.py`` (``make layout``). It is
123.3 um by 123.9 um (15 277 um2) and holds 111 devices. The four delay cells sit in a row over the bias
and replica section, and the return wire takes the last cell's outputs back to the first, crossed. Its
floorplan, checks and design failures are described in ``doc/notes/layout.rst``.

.. image:: vco_ring_layout.png
   :alt: Layout of vco_ring, the four delay cells in a row above the bias and replica section

``signoff/ring.toml`` checks the block. On the layout of commit 6ace20b the kit's DRC deck found no
violation and LVS matched the schematic uniquely (``signoff run signoff/ring.toml --only drawn``). That
deck's M1.e check does not report every space under 0.22 um beside a Metal1 line wider than 0.3 um, and
no check in CI looks for one. A KLayout space check run outside CI on the same layout found no Metal1
space under 0.22 um and no Metal2 to Metal5 space under 0.24 um over a run of more than 1 um. In the run
on commit 6fc69fb the extraction, which is capacitance only, gave 687.2 fF of wiring (687.17 fF on
commit 6ace20b). Each stage node carries 21.9 to 22.9 fF of it, CKP and CKN 33.6 and 34.3 fF and the
tail gate rails 61 to 69 fF. The P and N node of every stage pair differ by 2.7% at most
(``ring_pn_balance``, at most 5%). The planted fault (one band switch's drain left off its output) was
caught by LVS, and the configuration ended with ``SIGNOFF PASS``.

The extraction slowed the bands by 14 to 31% at tt, so the band loads and the replica loads were
shortened (rppd length BAND2 / BAND1 / BAND0 from 3.7 / 5.35 / 10.3 um to 3.15 / 3.8 / 6.7 um), which
raises each band's tail current by the same factor and keeps the swing. The schematic's estimated 15 fF
on each of CKP and CKN were removed, as the extraction replaces them. The tables compare three sets of
ring bench runs (``benches/ring.sp`` with the lane's clock path as its load):

- Schematic, old loads: the CI run on commit 7565fb9, before the ring was drawn.
- Schematic, new loads: ``signoff sim signoff/bierate.toml ring --corner C --samples 0`` outside CI on
  the circuits of commit dc6b694 with the ring's layout left out, so the ring has the shortened loads and
  no wiring. At tt one transient (BAND1 at 0.35 V) stopped with a time step too small in the clock
  crossing's ``cml2cmos`` and signoff voided the run, so the tt figures are the values the deck printed.
- Extracted, new loads: the CI run on commit dc6b694.

========= ====================== ====================== ======================
Corner    Schematic, old loads   Schematic, new loads   Extracted, new loads
========= ====================== ====================== ======================
tt        32.8 / 32.8 / 29.4     -5.9 / 2.6 / 13.4      34.7 / 34.3 / 29.8
ss_hot    20.1 / 20.7 / 23.7     15.4 / 20.2 / 26.4     19.0 / 18.1 / 18.7
ss_cold   37.5 / 37.6 / 37.8     6.3 / 13.3 / 23.5      34.3 / 33.5 / 34.7
ff_cold   20.0 / 21.4 / 19.8     -28.7 / -15.4 / 1.3    23.2 / 23.3 / 18.9
========= ====================== ====================== ======================

The table gives the tuning margin (%) at 0.81 / 1.35 / 2.7 GHz. Without the wiring the shortened loads
run fast, and the bottom of each band (VCTL 0.35 V) sets every margin of the middle column. The gain
near the preset (GHz/V) is:

========= ====================== ====================== ======================
Corner    Schematic, old loads   Schematic, new loads   Extracted, new loads
========= ====================== ====================== ======================
tt        2.2 / 3.6 / 5.7        .. / .. / 4.7          2.5 / 3.7 / 5.5
ss_hot    2.3 / 3.1 / 4.4        1.7 / 2.8 / 4.6        2.1 / 2.8 / 3.8
ss_cold   3.2 / 4.5 / 6.7        1.9 / 3.2 / 5.5        3.0 / 4.1 / 6.1
ff_cold   2.4 / 5.1 / 6.5        .. / .. / 2.4          3.6 / 4.6 / 5.1
========= ====================== ====================== ======================

".." marks a band whose bottom lies above or just below its target, where the preset search ran below
0 V or its two runs both lay on the flat bottom of the curve, so the slope is not the ring's gain. The top
band's gain at ff_cold on the new-load schematic is taken at a preset of 0.371 V, just above the bottom.

The bench ``ring_alone`` of ``signoff/ring.toml`` carries the extracted ring with ``vco_bias``,
``band_drv``, ``bias_gen`` and the clock buffer as its load, and its row is the smallest of the six tuning
margins (either side of each band). In the CI run on commit dc6b694 it gave:

========= ======================= ==========================================
Corner    Smallest margin (%)     Where
========= ======================= ==========================================
tt        29.8                    bottom of BAND2
ss_hot    18.1                    top of BAND1
ss_cold   33.5                    top of BAND1
ff_cold   18.8                    bottom of BAND2
========= ======================= ==========================================

The same bench on the new-load schematic, outside CI, gave -5.96, 15.35, 6.18 and -28.86% at tt, ss_hot,
ss_cold and ff_cold.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench at four corners that cross the signed-off ones: slow
transistors cold at the high supplies (ss_cold_high), fast transistors hot at the low supplies
(ff_hot_low), slow transistors with fast passives (ss_hot_fastrc) and fast transistors with slow passives
(ff_cold_slowrc). These runs are not part of CI. The ring, pump and divider rows below come from one run
of those three benches on the drawn ring on commit dc6b694 (``signoff sim corners/crossed.toml ring divpfd
pump``, extracted ring, other blocks schematic), except the ring's ss_cold_high figures, which come from
``signoff sim corners/crossed.toml ring --corner ss_cold_high`` on commit b28e839, with the balanced layout
and that corner's own start. The other rows come from the ``make crossed`` run on commit 9a8016c, on
schematics before the ring's steering and the pump's reference were changed.

============================================= ================ ================ ================ ================
Block figure                                  ss_cold_high     ff_hot_low       ss_hot_fastrc    ff_cold_slowrc
============================================= ================ ================ ================ ================
Ring margin at 0.81 / 1.35 / 2.7 GHz (%)      40.4/39.7/36.2   25.4/../..       36.4/35.5/30.9   34.5/34.8/31.5
Ring duty at the detector clock (%)           50.08            ..               49.79            49.60
VCTL step at pump enable (mV)                 0.018            0.063            0.032            0.004
Demultiplexer setup / hold, worst (ps)        191.2 / 178.7    191.3 / 178.6    192.5 / 177.1    190.5 / 179.5
Shift setup / hold (ps)                       261 / 271        223 / 297        258 / 270        223 / 312
Parallel-load setup / hold (ps)               517 / 179        526 / 177        593 / 90         482 / 228
Deserializer wrong bits                       0                0                0                0
Divide ratios at 1.62 / 2.7 / 5.4 Gb/s        6 / 10 / 20      6 / .. / ..      6 / 10 / 20      6 / 10 / 20
Equaliser largest Vce / forward Vbc (V)       1.41 / 0.28      1.25 / 0.25      1.28 / 0.24      1.50 / 0.28
Termination (ohm)                             54.4             45.9             45.9             54.4
Pad and ESD capacitance (fF)                  223              195              195              223
Crossing errors after 31 equal bits           0                0                0                0
============================================= ================ ================ ================ ================

Every block works at the crossed corners except where an operating point fails (time step too small
at ``bias_gen``'s Q1) and the figure is not counted (".."). The ring bench at ff_hot_low now holds
``bias_gen``'s VB1 through its operating points, as at ss_hot, and ``signoff sim corners/crossed.toml ring
--corner ff_hot_low`` on commit eedea76 ran whole: margins 21.3, 21.5 and 16.1% at 0.81, 1.35 and 2.7 GHz,
duty 49.87%. The divider bench on commit c820aa3 counts 6 and 10 there, and its 5.4 Gb/s run still fails
in its operating point, which stays in ``signoff/pending``. The pad capacitance falls below 200 fF
wherever the capacitors are at their best case, as it does at ff_cold. The specification holds it at
tt only.

The lane ran at the crossed corners on commit eedea76 (``signoff sim corners/crossed.toml lane``, extracted
ring, other blocks schematic), with the redesigned pump and no start of its own at these corners:

============================================= ================ ================ ================ ================
Lane at 5.4 Gb/s                              ss_cold_high     ff_hot_low       ss_hot_fastrc    ff_cold_slowrc
============================================= ================ ================ ================ ================
Wrong bits of counted bits                    0/127            failed           0/127            0/127
Eye width at the detector input (UI)          0.705            ..               0.737            0.697
Eye height (mVppd)                            504              ..               438              513
Half-rate clock duty (%)                      51.09            ..               50.65            51.13
Energy (pJ/bit)                               14.6             ..               14.9             15.1
Preset runs                                   5                ..               4                4
============================================= ================ ================ ================ ================

At ff_hot_low the lane's own model run stopped in the ring curve deck, whose operating points at that
corner failed by gmin stepping (the curve deck holds no VB1 there), so the transistor lane did not run.
At ss_hot_fastrc the whole lane's operating point failed once by time step, and the run went on from
the last converged preset's solution. These runs proved the crossed lane only at 5.4 Gb/s over 127 bits.

Power
-----

The lane's energy per bit is measured over the counted bits of the lane run, from VCC and VDD,
including the clock buffers, the dividers and the bias generator. The control logic is not in the
transistor lane and is not counted.

Limitations of this revision
----------------------------

- The transistor lane runs 5.4 Gb/s only. The other rates are covered by the ring's band margins.
- The lane run counts 127 bits at each corner, which proves no low error rate.
- Only the ring is drawn and extracted. The other blocks are schematics with estimated wire loads.
- The thin-oxide stress bench has no value at 105 C, where its whole-lane operating point fails under
  ``signoff sim``.
- At the crossed corner ff_hot_low the divider bench's 5.4 Gb/s run and the lane's model run fail in
  their operating points, and the crossed block rows other than ring, pump and divider predate the
  change of the ring's steering and the pump's reference.
- ``signoff/pending`` lists every open row with its reason.
