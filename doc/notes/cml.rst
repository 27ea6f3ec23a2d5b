CML blocks
==========

The lane's current-mode logic runs on npn13G2 at VCC and switches 0.25 V a side (0.5 Vppd
differential) below VCC. Every CML input takes that top level, and a cell that needs a lower level
makes it with its own emitter followers. Two leaf cells, cml_latch and cml_xor, build the detector,
the divider and the demultiplexer. The clock buffer uses single-level stages of its own.

Cells
-----

cml_latch and cml_xor are two-level stacks. The upper pairs take top-level inputs directly, and the
lower pair is driven through emitter followers one Vbe down. The tail is an lv NMOS mirror of
W/L = 10 um/1 um units, because the tail node sits at 0.59 V at ss_cold and at most 0.86 V at
ff_cold. At ss_cold a unit with 0.25 V across it is still saturated and carries about 90% of its
current at 0.5 V. The latch is transparent while
CKP is above CKN and holds with a cross-coupled pair. In the exclusive-or, B drives the lower pair,
so its delay from B is longer than from A (9.3 ps against 5.4 ps at tt).

Each load is a number of 2.3 kOhm rppd units in parallel, one unit for each 100 uA of tail current.
The IBIAS current is set as V/R on rppd by bias_gen, so the swing stays at 0.25 V a side whatever
the sheet resistance and whatever the tail current of the cell.

Both cells take two instance parameters:

========== ======= ===========================================================================
Parameter  Default Meaning
========== ======= ===========================================================================
weight     8       tail current in units of the IBIAS current (and number of load units)
follower   2       current of each emitter follower, in the same units
========== ======= ===========================================================================

A parent block receives one 100 uA IBIAS for all its cells and holds one full-size diode, so every
tail is mirrored from the same gate node. The cells hold no diode of their own.

Bias and headroom
-----------------

The emitter-follower outputs sit between 1.25 V (ss_cold) and 1.76 V (ff_cold), and would reach
about 1.9 V at 2.625 V and 105 C, which is too high for an lv NMOS drain. Each follower sink is
therefore an lv NMOS below an rppd that drops 0.8 V at its current, which keeps the drain between
about 0.45 V and 1.1 V. The IBIAS pin of every CML block except clk_buf is one lv diode, at 0.43 V (ff_cold) to
0.50 V (ss_cold). clk_buf mirrors hv NMOS tails from an hv diode, and its pin sits near 1.06 V.

Detector
--------

pd_hogge is the half-rate linear detector of "A 10-Gb/s CMOS clock and data recovery circuit with
a half-rate linear phase detector" (Savoj and Razavi, IEEE Journal of Solid-State Circuits, 2001),
built from four cml_latch and two cml_xor.

===== ======================= ====================================================
Cell  Clock (transparent)     Function
===== ======================= ====================================================
L1    CK high                 samples the data
L2    CK low                  samples the data
L3    CK low, follows L1      even retimed stream (Q0)
L4    CK high, follows L2     odd retimed stream (Q1)
XXE   none                    X = L1 xor L2, width follows the phase error
XXR   none                    Y = L3 xor L4, half a CK period wide
===== ======================= ====================================================

Each X pulse runs from a data transition to the next clock edge, and each Y pulse lasts one bit
period. In lock an X pulse is half as wide as a Y pulse, which the pump balances with an error
current of 2I against a reference current of I. X and Y leave through emitter followers (0.2 mA
each), one Vbe below the top level, to drive the pump's npn steering pairs. Q0 and Q1 stay at the
top level for the demultiplexers.

A latch's clock-to-output delay is about 3.5 ps longer than its data-to-output delay, which put the
lock point 3.4 ps early. A series rppd of about 300 ohm in each data line, ahead of L1 and L2,
delays the data by the same amount and centres the lock point.

Divider and demultiplexer
-------------------------

div_cml2 is a master-slave divider of two cml_latch (weight 6). The master is transparent on CK high
and gives CK2Q, the slave gives CK2I, so CK2Q leads CK2I by a quarter of the CK/2 period. It is
static, so it has no lower frequency limit.

demux_cml holds five cml_latch (weight 2). The A branch is a master-slave flip-flop that samples on
the CK2 rising edge. The B branch samples on the falling edge and passes through a third latch, so
QA and QB both change on the rising edge of CK2.

Clock buffer
------------

clk_buf is three single-level stages of 0.4, 0.8 and 1.6 mA with hv NMOS tails. The first stage
loads the ring lightly, and the last drives the four detector latches, div_cml2 and about 40 fF of
wire a side. Every stage is a symmetric differential pair, so without mismatch the buffer adds no
duty-cycle error and the duty cycle at the detector is the ring's. Mismatch has not been simulated.

Results
-------

The testbenches drive each block from ideal sources through a source resistance (250 ohm for data,
100 ohm for clocks, 500 ohm for the ring) with 20 ps edges, and load it with the next stage. IBIAS is
100 uA scaled by the corner's rppd sheet resistance, as bias_gen delivers it. Power is drawn from
VCC and excludes the IBIAS current.

================ ========================================= ======= ======== ======== ========
Block            Figure                                    tt      ss_cold  ss_hot   ff_cold
================ ========================================= ======= ======== ======== ========
cml_latch        errors, latch and flip-flop (61 bits)     0       0        0        0
cml_latch        swing (Vppd)                              0.497   0.464    0.483    0.512
cml_latch        clock-to-output delay (ps)                9.3     10.2     12.5     6.7
cml_latch        data-to-output delay (ps)                 5.8     6.5      7.3      4.7
cml_latch        power (mW)                                3.23    2.64     2.73     3.88
cml_xor          errors (124 bits)                         0       0        0        0
cml_xor          swing (Vppd)                              0.476   0.435    0.447    0.505
cml_xor          delay from A / from B (ps)                5.4/9.3 5.9/10.1 6.7/12.4 4.3/6.6
pd_hogge         offset (ps)                               -0.18   -0.29    -0.25    -0.07
pd_hogge         gain near zero (duty per ps)              0.00276 0.00276  0.00278  0.00275
pd_hogge         retiming errors (123 bits)                0       0        0        0
pd_hogge         power (mW)                                18.5    15.2     15.7     22.1
div_cml2         divides at 0.6, 0.81, 2.7 and 3.3 GHz     yes     yes      yes      yes
div_cml2         CK2Q lead at 2.7 GHz (degrees)            91.8    92.3     92.5     91.2
div_cml2         power at 2.7 GHz (mW)                     4.34    3.55     3.69     5.17
demux_cml        errors (122 bits)                         0       0        0        0
demux_cml        QA / QB delay from CK2 rise (ps)          42/42   48/48    55/54    31/31
demux_cml        power (mW)                                5.41    4.46     4.58     6.47
clk_buf          duty cycle (%)                            50.00   50.00    50.00    50.00
clk_buf          edge time, 20 to 80% (ps)                 13.4    14.6     18.6     9.8
clk_buf          delay (ps)                                20.9    23.3     26.7     16.2
clk_buf          power (mW)                                7.19    6.16     6.18     8.45
================ ========================================= ======= ======== ======== ========

The latch runs at a 2.7 GHz clock with 5.4 Gb/s PRBS7 data and a second latch as its load. It
makes no error with the clock phase moved 0.4 UI either way from the eye centre at every corner
shown. Clock feedthrough gives the latch output a short overshoot at each clock edge, to 0.66 Vppd
at tt and 0.72 Vppd at ff_cold. The demultiplexer takes a 2.7 Gb/s PRBS7 stream and makes no error
with CK2 moved 0.35 of a stream bit either way at ss_hot. The divider also divides a 4.5 GHz clock at ss_hot and ff_cold.
Its CK2I output carries an extra 20 fF for the clock's cml2cmos in the testbench, which makes CK2Q
lead by up to 2.5 degrees more than a quarter period (5 ps at 2.7 GHz).

X and Y, one Vbe below the top level, sit at these levels below VCC:

========= ========== ==========
Corner    High (V)   Low (V)
========= ========== ==========
tt        0.81       1.06
ss_cold   0.88       1.11
ss_hot    0.75       0.99
ff_cold   0.87       1.12
========= ========== ==========

Detector characteristic at tt, with PRBS7 at 5.4 Gb/s. The phase is the clock edge at the detector
pins against the data eye centre at the pins, and the figure is the mean of X less half the mean of
Y, each normalised to a duty cycle between 0 and 1.

=========== ================== ======== ========
Phase (ps)  X - Y/2 (duty)     X duty   Y duty
=========== ================== ======== ========
-75.4       -0.2038            0.0465   0.5006
-56.9       -0.1540            0.0969   0.5019
-38.4       -0.1045            0.1466   0.5022
-19.9       -0.0539            0.1971   0.5022
-10.6       -0.0287            0.2224   0.5022
-1.4        -0.0033            0.2478   0.5022
7.9         0.0224             0.2735   0.5022
17.2        0.0481             0.2992   0.5022
35.7        0.1001             0.3512   0.5022
54.1        0.1514             0.4025   0.5022
73.2        0.2039             0.4550   0.5023
=========== ================== ======== ========

The characteristic is linear over the whole range. Its zero lies at -0.18 ps and its slope near
zero is 0.00276 per ps, close to the PRBS7 transition density (64/127) over one bit period (0.00272
per ps). With X
at 0.49 Vppd this is 1.36 mV of mean differential X per ps.

Simulation notes
----------------

npn13G2 includes self-heating with a thermal time constant of about 5 ns for Nx=1, and an output
stage transistor at 1.6 mA heats by about 18 K. A testbench whose operating point is solved with
its inputs at one logic state starts with some transistors hot and their partners cold, and that
imbalance decays for about 25 ns. Start every testbench from a balanced input (0 V differential) for
the operating point, or let it settle for at least 25 ns before you measure. With the clock
buffer's input held at one state for the operating point, its output duty cycle read 50.4% over
the first 11 ns instead of 50.0%.

The operating point of several CML blocks in one deck can fail with "The temperature limiting
function received NaN", because Newton's first steps drive a self-heating node of an npn13G2 to an
impossible power. It failed for all six blocks of this group in one deck at tt, and for div_cml2
with two demux_cml loads at ss_cold whose data inputs were forced by ideal sources. In both cases
``.option rshunt=1e9`` in the deck made it converge, and a 1 GOhm shunt on every node is negligible
against the kOhm impedances of these circuits. Driving the inputs through a source resistance also
helped.

Design notes
------------

The first bias for the follower sinks stacked an hv diode on the lv diode at IBIAS, so that an hv
cascode could protect an lv sink. The stack needed 1.45 V to 1.57 V at IBIAS because the hv NMOS
threshold is about 0.9 V at -40 C, which exceeds the 1.5 V pin limit at ss_cold. The rppd drop
above each lv sink replaced it.

Cells in one block first shared the IBIAS current by scaling each cell's diode to 1/n of its width.
The narrow diodes (1.4 um) have a higher threshold than the 10 um mirror units, the IBIAS pin rose
from 0.463 V to 0.498 V and every tail ran 25% high (pd_hogge drew 27 mW). The parent now holds one
full-size diode.

The cells first held their own diode under ``.if (diode == 1)``, with the parent passing diode=0.
signoff's netlist of the cells moves the device lines out of the ``.if`` block, so in the lane every
cell held a diode and pd_hogge's IBIAS sat at 0.30 V with its tails starved. The cells now hold no
diode and use no ``.if``.

With 2.5 kOhm load units the latch swung 0.54 Vppd at tt, because the tail sits at 0.8 V against
the diode's 0.46 V and carries about 8% more than eight times IBIAS. The units were cut to 2.3 kOhm.

demux_cml first used weight 3, which with two followers per latch drew 6.8 mW against its 5 mW
budget. Weight 2 brings it to 5.4 mW at tt and still gives 42 ps of clock-to-output delay into
20 fF.
