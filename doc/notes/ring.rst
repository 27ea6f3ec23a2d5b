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

========== ======================== ====================== ============== ====================
Band       Load (rppd)              Switch (lv PMOS)       Ron / load     Tail per cell at tt
========== ======================== ====================== ============== ====================
BAND2      2 um x 3.15 um, 436 ohm  24 um / 0.13 um, ng=4  not measured   not measured
BAND1      1 um x 3.8 um, 1.04 k    10 um / 0.13 um, ng=2  not measured   not measured
BAND0      1 um x 6.7 um, 1.8 k     5 um / 0.13 um         not measured   not measured
========== ======================== ====================== ============== ====================

The switch has its source at the rppd and its drain at the output node, and its n-well at VCC. Its gate is
at VCCL (on) or VCC (off), so no terminal pair sees more than VCC - VCCL = 1.2 V.

The resistances are estimates from the kit's rppd sheet resistance of about 260 ohm a square plus its
heads. The loads were shortened from 3.7, 5.35 and 10.3 um (513 ohm, 1.44 k and 2.72 k) when the drawn
ring's wiring slowed the bands (see ``doc/notes/layout.rst``). The replica loads follow the cell loads, so
the tail current of each band rose roughly by the ratio of the load resistances and the swing stayed the same.
Ron / load and the tail per cell were not measured in this revision. With the old loads, on the schematic,
Ron was 15 to 22 % of the load and the tail per cell at tt was 0.48, 0.18 and 0.10 mA in BAND2, BAND1 and
BAND0.

The wiring of the ring comes from the extraction of its layout, which every bench simulates. It adds 21.9
to 22.9 fF to each stage node and 33.6 and 34.3 fF to CKP and CKN. The schematic's estimated wire loads
of 15 fF on CKP and CKN were taken out when the extraction replaced them, so a simulation of the bare
schematic (``circuits/vco_ring.sp`` without the layout) has no wiring on the ring and runs fast.

Tail current and swing
----------------------

A replica load in ``vco_ring`` sets the tail current. It is four cell loads in series with a switch of a
quarter width, one branch a band, gated by the same BANDG lines as the cells, so only the selected band's
replica conducts. An amplifier (npn level shifters into an hv NMOS pair) forces the bottom of the replica to
a reference 0.124 VCC below VCC, taken from an rppd divider. The replica then carries a quarter of one cell
tail, and I (R + Ron) stays at the reference in every band and at every corner, whatever the switch does.
A copy of the replica sink (``ITAIL``) feeds ``vco_bias``.

``vco_bias`` splits ``ITAIL`` in twentieths. Eleven always go to the signal pairs (``ISIG``). Thirteen go
to a degenerated hv PMOS pair on VCC, whose gates are VCTL and the reference ``VREF`` from ``bias_gen``. The
reference side feeds the signal pairs. The VCTL side feeds the cross-coupled pairs (``ICC``) through a
subtractor that takes four twentieths off its current (an hv NMOS mirror of the VCTL side against a PMOS
copy of four units, with the difference turned round by a PMOS mirror). The cross-coupled share therefore
runs from about 0.46 of the tail at low VCTL down to the always-on leg (about 1 %), which keeps the
cross-coupled emitters from floating. The cross-coupled pairs never get more than 0.88 of the signal pairs'
current, so the ring can't latch at any VCTL from 0 to VDD. The frequency rises with VCTL, so VCTL = 0
(filter reset) is the slowest end of every band.

``bias_gen`` makes VREF with one more copy of its V/R current into an rppd of 0.58 times R4, so VREF is
0.58 VBG and follows neither supply. ``vco_bias`` filters it at its own end with about 27 kOhm of rppd and
2.4 pF of cap_cmim (corner near 2.5 MHz), and lifts it by pushing a small copy of its own V/R bias
current (about 3 uA) through that rppd and ``bias_gen``'s, so the pair sees about 0.70 V (``VREFF``).
VDD is not used in ``vco_bias``. Each PMOS has its well tied to its source.

The subtraction sets the shape of the tuning curve, and through it the spread of the ring's gain over the
corners. The gain at the preset is the ring's frequency change per unit of cross-coupled share times the
share's slope against VCTL. A fast ring (ff_cold) changes more per unit share and needs a large share at
its preset, and a slow one (ss_hot) changes less and needs a small share. With the four units taken off,
the small shares lie near the middle of the pair's swing, where its slope is steepest, and the large shares
lie where the VCTL side saturates. On the schematic with the old loads the gain at the top band's preset
then spread 1.5 times over the corners (4.41 to 6.74 GHz/V), against 1.8 times with a plain pair (3.21 to
5.90 GHz/V), and both band edges gained margin. On the extracted ring (CI run on commit dc6b694) it spreads
1.6 times (3.82 to 6.10 GHz/V). Above the presets the VCTL side carries less than four units, the cross-coupled pairs
keep only the always-on leg, and the four units are no longer taken off. The tail current there rises by
up to 20 % at VCTL = VDD (6 to 18 % at 0.85 V), which raises the swing but leaves the ring oscillating.
The remaining spread, which follows temperature, is taken out by the phase pump, whose current rises
with temperature (see Lane model, Jitter transfer attempts).

Band driver
-----------

``band_drv`` has no latch. Each bit has an input inverter in the VDD domain, a weak lv PMOS pull-up from VCC,
and an hv NMOS pull-down through an hv PMOS whose gate sits one threshold below VCCL. The pull-down therefore
stops the shifted node just above VCCL at every corner. An output inverter (lv PMOS to VCC, hv NMOS to VCCL)
gives BANDG = VCCL while BAND is high. The static current from VCC and VCCL is a few microamperes.

Ports
-----

The bias nets between ``vco_bias`` and ``vco_ring`` differ from the first port list. ``ITAIL`` and
``ISTEER`` are replaced by four nets. ``VREF`` is the last port of both ``bias_gen`` and ``vco_bias``.

=========== ============ ==============================================================================
Subcircuit  Port         Use
=========== ============ ==============================================================================
vco_bias    VCTL         control voltage, 0.35 to 0.85 V for tuning, gate input only
vco_bias    BAND2..0     one-hot band select, CMOS levels, not used inside (kept for the port order)
vco_bias    ISIG, ICC    currents pushed into the ring's signal and cross-coupled tail mirrors
vco_bias    IREF         50 uA pushed into the ring's replica amplifier
vco_bias    ITAIL        replica current, sunk by the ring from the bias block's PMOS diode
vco_bias    IBIAS        100 uA from bias_gen into an hv NMOS diode
vco_bias    VREF         0.6 V steering reference from bias_gen, behind the local filter, which lifts it by 0.1 V
bias_gen    VREF         0.58 VBG on about 6 kOhm, for vco_bias only (about 0.62 V with vco_bias's lift)
vco_ring    BANDG2..0    switch gates, VCC off and VCCL on
vco_ring    VCCL         not used inside (kept for the port order)
vco_ring    CKP, CKN     clock at top level, into clk_buf
band_drv    BAND2..0     one-hot band select, CMOS levels
band_drv    BANDG2..0    switch gates
=========== ============ ==============================================================================

The port orders are::

    vco_bias VCTL BAND2 BAND1 BAND0 ISIG ICC IREF ITAIL VCC VDD VSS IBIAS VREF
    bias_gen IB0 ... IB15 VTERM VCCL VDD VCC VSS VREF
    vco_ring ISIG ICC IREF ITAIL BANDG2 BANDG1 BANDG0 VCCL CKP CKN VCC VSS
    band_drv BAND2 BAND1 BAND0 BANDG2 BANDG1 BANDG0 VDD VCC VCCL VSS

Testbench
---------

``benches/ring.sp`` carries the ring with the lane's clock path and loads: ``clk_buf``, the clock inputs of
``pd_hogge`` (with held data), ``div_cml2``, ``demux_cml`` on CK2Q (even) and CK2I (odd), and ``cml2cmos``
on CK2Q. ``bias_gen`` feeds every block as in the lane (IB5 to ``vco_bias``, IB6 to ``clk_buf``, IB2, IB7
to IB10 to the clock path) together with VCCL and VREF, and its spare outputs go into hv NMOS diodes. BAND
comes through 1 kOhm and VCTL through 2.5 kOhm.

Each run is one transient at one band and VCTL, and the ring is started as in the lane, by a 300 uA pulse of
40 ps into RINGP at t = 0. The deck sets gmin to 1e-9 S, which the operating point needs at ss_cold, and
reltol to 3e-3. The operating point is started as described under Operating point start below. The duty
corrector ``dcc`` senses the ``clk_buf`` output and takes IB15, and its integrator is preset by ``.ic`` (see
``doc/notes/dcc.rst``). The runs are, in this order:

========================= =====================================================================================
Runs                      Purpose
========================= =====================================================================================
BAND2 at 0.35 and 0.85 V  band edges
BAND2 near the preset     at the straight-line estimate between the edges: the duty cycle, with the
                          corrector's level found by a secant over two to six runs
VDD and VCC 5% up         at that VCTL and level, for the supply pushing
BAND0, BAND1 at 0.35 and  band edges
0.85 V
BAND2 at VCTL 0 and VDD   oscillation at both ends of the control range
========================= =====================================================================================

A mismatch sample needs only the duty cycle, because the row on it (clock_duty_mismatch) is the only one
with samples. Two diode-connected npn13G2 fed 10 uA each differ only by mismatch, so the deck tells a
sample from a corner run by their voltages after its first run, and a sample stops after the duty run.

A run settles for one expected period (0.55, 1 or 1.15 times the target at 0.35 V, near the preset and at
0.85 V) and counts one period from the first crossing of either sign after that, and is repeated once 1.6
times longer if too few crossings came. The duty run goes on until 2.4 expected periods after the settling,
because it needs a rise, a fall and a rise of the clock, which lags the ring. The supply pushing compares
runs with the same window. The maximum step is 6 ps in BAND0 and BAND1 and 5 ps in BAND2.

It prints:

======================== ===================================================================================
Figure                   Definition
======================== ===================================================================================
margin_r162_pct          min(f(0.85 V) / 0.81 GHz - 1, 1 - f(0.35 V) / 0.81 GHz) x 100, band 0
margin_r270_pct          the same at 1.35 GHz, band 1
margin_r540_pct          the same at 2.7 GHz, band 2
duty_pct                 high time over period of CKP - CKN at the clk_buf output, band 2 near the preset,
                         corrector at its found level
dcc_residual_pct         duty change that the corrector's last slope still asks for
df_dvdd_mhz_per_v        frequency change for VDD 5% up, band 2 near the preset, over the VDD step
df_dvcc_mhz_per_v        the same for VCC
osc_min_amp_mv           smallest peak differential amplitude at the ring output over every run
======================== ===================================================================================

A mismatch sample prints only duty_pct and dcc_residual_pct. A figure is printed only when every
measurement behind it ran, and the deck exits with 1 otherwise. The gain near the preset and the curves
are no longer taken here, because no row reads them; ``benches/ring_curve.sp`` gives them to the lane
model. The deck uses only ``{vdd}``, ``{vcc}`` and its own parameters, and its title line starts with
``*``, so a script can put ``.include $SIGNOFF_HEADER`` and ``.include $SIGNOFF_NETLIST`` in front of it and
include it by its path (its parents are included relative to ``benches/``).

Operating point start
---------------------

The ring's balanced state is its only DC solution, so at the operating point the ring itself sets no clock
state. The deck holds the ``clk_buf`` output decided by ``.ic`` (CKP at VCC - 0.17 V, CKN at VCC - 0.07 V),
which ngspice applies during the transient's operating point only and releases at t = 0. The ring stays at
its balanced point, and the kick starts it as in the lane. The split is 0.1 V rather than the full swing,
because it heats one output transistor of ``clk_buf`` more than the other for some 5 ns after t = 0. The
duty cycle at tt moved by 0.045 point with a split of 0.24 V and by 0.02 point with 0.1 V. With CKP low,
every holding latch of the clock path is then set to one state by the nodesets:

================================= ================================ =====================
Block                             Holding latch                    State
================================= ================================ =====================
``div_cml2``                      master                           CK2QP high
``pd_hogge``                      L1 and L4                        L1P and Q1P high
``demux_cml`` (even and odd)      A1 and B2                        A1P and B2P high
================================= ================================ =====================

The other latches track one of these, and ``cml2cmos`` follows CK2Q (CK2 low). ``benches/start/ring_nodesets.sp``
holds a nodeset on every node, and the operating point converges from it by plain Newton steps in about 1 s,
against about 5 s by gmin stepping. Nodes that follow VCC or VDD are written relative to the supply, and
nodes that move with the band or VCTL are expressions of ``band0`` to ``band2`` and ``vctl_set``, piecewise
linear between VCTL 0, 0.35, 0.5, 0.6, 0.7, 0.85 and 1.2 V.

The file holds one set of nodesets for each corner that the bench runs at, each taken from that corner's
own operating points. The deck picks its corner's set with ``.if`` conditions on the temperature, both
supplies and one kit parameter from each corner library (``sg13g2_lv_nmos_ctl``, ``rsh_rppd``,
``cap_cpara`` and ``vbic_is``). The temperature is not a parameter in ngspice, so the first line of the
deck's ``.control`` block copies it into one (``alterparam start_temp = $temp``), which takes effect at the
next ``reset``. A supply condition also accepts the level 5% up, which the supply pushing runs use. The
kit's mismatch sections carry the same corner parameters, so a mismatch sample gets its corner's set. A
corner that matches none of the conditions, such as a run with ``--at``, gets the tt set.

============================ ============================================= =====================================
File                         Deck                                          Corners with their own set
============================ ============================================= =====================================
``ring_nodesets.sp``         ``benches/ring.sp``                           tt and the cold corners
``ring_curve_nodesets.sp``   ``benches/ring_curve.sp`` (blocks and lane)   tt and the cold corners
``pdcp_nodesets.sp``         ``benches/pdcp.sp`` (blocks and lane)         tt and the cold corners
``divpfd_nodesets.sp``       ``benches/divpfd.sp``                         every corner except ff_hot_low
``ring_alone_nodesets.sp``   ``benches/ring_alone.sp``                     tt, ss_hot, ss_cold and ff_cold
============================ ============================================= =====================================

The cold corners are ss_cold, ff_cold, ss_cold_high and ff_cold_slowrc. Every deck but ``ring_alone`` also
runs at the crossed corners, the ring and divider benches in ``make crossed`` and the other two through the
lane there.

At the cold corners and at tt plain Newton steps converge from the corner's own set. At the hot corners
ngspice falls back to dynamic gmin stepping in every run, even from a set that holds the run's own
solution on every node, device inner nodes included. At ss_hot, ``ring_alone`` took 9.3 s of CPU for one
operating point from its own solution and 8.9 s from the tt set, so a hot corner's set saves nothing in a
deck without latches. With the clock path's latches it matters more (see below).

After any change to a circuit of these benches (``vco_bias``, ``vco_ring``, ``cp_hogge``, ``dcc``, the
clock path or ``bias_gen``), regenerate the files with::

    make start-points

which runs ``python3 benches/start_points.py pdcp ring ring_curve ring_alone divpfd -j 2`` (see its
``--help``). The script takes the tt header and cells from a ``signoff sim`` run of each bench at tt and
turns the header to each other corner's kit sections, temperature and supplies. At each corner it solves
the deck's operating points from that corner's old set. A corner without a set starts from the nearest
corner's, first moved node by node to one operating point solved at the new corner with the holding
latches held, because gmin stepping alone leaves them balanced. Where a latch still comes out balanced,
a second pass holds it by ``.ic`` and a third solves with nothing held, and the script fails unless every
latch keeps its state. The file is written again after each corner, and ``--corner`` limits a run to
some corners in the order given. With ``-j 2`` two decks are solved at once.

Starts at the crossed corners and their cost
--------------------------------------------

``make crossed`` runs the ring bench, the divider bench and the lane at the crossed corners. The figures
below come from ``signoff sim corners/crossed.toml ring --corner ss_cold_high`` on commit b28e839 with
the ring's own ss_cold_high set (extracted ring, other blocks schematic). The bench now runs whole, with
no gmin stepping in any of its operating points, where the tt set left a near-preset run of BAND1 and the
VCTL = VDD run stopped with a time step too small at ``bias_gen``'s Q1.

============== ======================== ========= ============ ============
Corner         Margins r162/r270/r540   Duty      Amplitude    CPU
============== ======================== ========= ============ ============
ss_cold_high   40.4 / 39.7 / 36.2 %     50.08 %   234 mV       238 s
============== ======================== ========= ============ ============

At the hot corners every operating point of the ring bench needs gmin stepping from any start, and with
the clock path's latches dynamic gmin stepping fails and true gmin stepping follows, about 55 s of CPU an
operating point. The stepping leaves the divider's holding latch balanced whatever the nodesets say. For
the pump deck at ss_hot the script's second pass, with the latches held by ``.ic``, gave decided latches,
and its third pass, from those solutions with nothing held, fell back to gmin stepping and balanced the
divider's latch again, so no set was written. The ring, ring curve and pump decks therefore have no set
for ss_hot, ff_hot_low and ss_hot_fastrc and still start those corners from the tt set. A set that works
there needs the decks to hold their latches by ``.ic`` through the operating point, as the script's second
pass does, which has not been tried in the benches. Each such corner costs the script about an hour of
CPU for the ring deck.

The ring bench's cost, from ``/usr/bin/time -v signoff sim signoff/bierate.toml ring --corner X --samples 0
-j 1`` on the shared machine, before (commit 93f4af1, old layout, tt set) and after (commit b28e839,
balanced layout, the corner's own set where there is one):

========= ================================================ ================================================
Corner    Before                                           After
========= ================================================ ================================================
ss_hot    1085 s, stopped at the 20 minute limit, 15 runs  not run: the ss_hot set is not written, so the
          with gmin stepping (2 of them true gmin)         deck starts from the tt set as before
ss_cold   295 s, 6 runs with dynamic gmin stepping,        288 s, no gmin stepping, margins 38.6 / 37.5 /
          margins 34.3 / 33.5 / 34.7 %, duty 49.69 %       36.1 %, duty 50.06 %
========= ================================================ ================================================

At ss_cold most of the cost is the transient, so the start saves little CPU there. The margins and duty
moved with the layout, not with the start.

At ff_hot_low the script solves the divider deck's 5.4 Gb/s operating point from the ss_hot set moved to
that corner, but the 1.62 and 2.7 Gb/s points and the supply points fail from that start, from the
5.4 Gb/s solution and by gmin stepping alone (see also ``doc/notes/lane_runtime.rst``). Started from the
tt set, the divider bench failed in all three runs there (commit 21fb16d), so the file gives ff_hot_low no
nodesets, as the deck had none before. ``signoff sim corners/crossed.toml divpfd --corner ff_hot_low`` on
commit 8d559b9 then counted the 1.62 Gb/s ratio and failed in the 2.7 and 5.4 Gb/s runs, as on commit
dc6b694.

Start at 105 C
--------------

At 105 C ngspice-45 falls back to dynamic gmin stepping in every operating point with an npn13G2, from
the point's own solution on every node as well (see ``doc/notes/lane.rst``, Operating points at 105 C).
In the ring deck that stepping failed in some runs with a time step too small at ``bias_gen``'s Q1,
whose core also has a state without current, and the runs that failed moved with microvolts of the
start. With Q1's node VB1 held by ``.ic`` through the operating point, each run that had failed
converged, so the hot corners' blocks of ``ring_nodesets.sp`` hold VB1 at the corner's own level and
keep the tt set's nodesets on every other node. The band, VCTL and VCC move VB1 by less than 0.1 mV,
and the hold is released at t = 0 like the clock's. ``benches/start_points.py`` solves one operating
point (BAND2, VCTL 0.35 V) at each hot corner for the level, and where that fails, as at ff_hot_low,
solves it with VB1 held at another hot corner's level and then again with nothing held, from a nodeset
on every node of that solution. The levels are 0.6707 V at ss_hot and 0.6594 V at ff_hot_low. The
ss_hot_fastrc block is not generated yet.

``signoff sim signoff/bierate.toml ring --corner ss_hot`` with the files of commit d918ca8 (extracted
ring, the other blocks schematic) then ran whole, every operating point by dynamic gmin stepping, in 1033 s of CPU:

============ ================== ================== ================== ========= ========= ==========
Corner       BAND0              BAND1              BAND2              Duty      df/dVCC   Amplitude
             (GHz, margin)      (GHz, margin)      (GHz, margin)      (%)       (MHz/V)   (mV)
============ ================== ================== ================== ========= ========= ==========
ss_hot       0.4616 / 0.9994,   0.7782 / 1.6524,   1.6699 / 3.3124,   49.83     255       206
             23.38 %            22.40 %            22.68 %
============ ================== ================== ================== ========= ========= ==========

``signoff sim corners/crossed.toml ring --corner ff_hot_low`` with the same files converged every
operating point it reached and oscillated in every band: BAND0 0.6373 / 1.3928 GHz (margin 21.3%),
BAND1 1.0595 / 2.2655 GHz (21.5%) and BAND2 2.2662 / 4.4713 GHz (16.1%). It reached the 20 minutes
that ``corners/crossed.toml`` gives the bench (1043 s of CPU) before its last two runs, BAND2 at VCTL 0
and VDD, so it printed no figure. With the bench's limit there raised to 40 minutes, the same command on
commit eedea76 (niced beside other runs) ran whole in 21 minutes of wall time and printed every figure:
margins 21.3, 21.5 and 16.1% at 0.81, 1.35 and 2.7 GHz, duty 49.87%, df/dVCC 282 MHz/V and a smallest
amplitude of 210 mV.

The band edges lie within 0.012% of the same runs without the hold (BAND2 from the tt set as in CI,
BAND0 from the trial at a gmin of 1e-10 S). The cost is the stepping: the 14 runs took about 74 s each,
against about 1.4 s for an operating point by plain Newton steps at the other corners, so the run is
far above the 3 to 4 minutes of a cold corner.

Accuracy and cost
-----------------

Against a run at a 1 ps maximum step (tt, BAND2, 0.6 V), the period at 5 ps is 0.05% long and at 6 ps 0.08%
long, and BAND0 at 6 ps is within 0.01% of 2 ps. With a kick held through the operating point (an earlier
start, see below) the first period after the start was 1% long and the second 0.3% long in BAND2, and BAND0
kept drifting by about 0.07% a period for more than 10 ns, which follows the HBTs' thermal time constant (rth
cth of about 5 ns). The lane's start leaves the ring at its balanced operating point and moves BAND0 at 0.35 V
by 0.15% against the held kick. A reltol of 3e-3 cuts the time by a fifth and moves the crossings by less than
1 fs. Steps of 10 and 12 ps stop every band with too small a time step in the VBIC model. A BAND2 run costs
about 25 ms of CPU a time step and a BAND0 run about 10 ms, so the simulated time sets the cost. The first
bench (nine runs, about 80 ns at 1 ps) ran past 20 minutes. Counting two or three periods in each of 16 runs
took 417 s at ss_hot, one period 285 s at tt, and reltol at 3e-3 with the lane's start 192 to 301 s. The rest
of the cost is the clock path's latches, which the bench keeps. Settling for half a period
instead of one brought the tt run to 133 s, but it read the ss_cold BAND0 top 0.23% low (margin 0.32 point
low), so the settling stays at one period. A run solves 16 operating points. By gmin stepping each took
4.7 to 5.8 s at tt, and by plain Newton steps from the generated nodesets each takes about 1.4 s. With the
circuits of the same day, a whole run took 192 s of CPU at tt and 244 s at ff_cold by gmin stepping, and
147 s and 184 s with the generated start, on the shared machine. The band edges moved by less than
0.001 point of margin, and the duty cycle moved by 0.020 point at tt and 0.016 point at ff_cold.

The ring bench runs 14 times in CI (four corners and ten mismatch samples). On the extracted ring a run
at tt took 278 s of CPU (``/usr/bin/time`` on ``signoff sim``, Magic's extraction included, commit 93f4af1),
of which each of its 16 runs spent about 2 s on loading the deck and its operating point and the rest on
its time steps. The bench now drops the runs that no row needs (the gain runs near the presets of all
three bands, and in a mismatch sample everything but the top band), counts from the first crossing of
either sign, which saves half a period a run, and counts one period in the supply pushing runs. With the
corrector's search added, a run at tt took 175 s (commit 3697ab0) and a mismatch sample about 51 s
(686 s for the nominal run and ten samples), against 278 s each before. At tt the band edges came out
0.5 to 0.9% faster than on commit 93f4af1, from the degenerated first pair of ``clk_buf`` and from the new
counting window together. The two were not separated.

Results
-------

With the duty corrector (``signoff sim signoff/bierate.toml ring --corner CORNER --samples 0`` on commit
3697ab0, extracted ring):

========= ============================ ======== ============ =========== =========== ==========
Corner    Margins r162 / r270 / r540   Duty     Residual     df/dVDD     df/dVCC     CPU
          (%)                          (%)      (point)      (MHz/V)     (MHz/V)     (s)
========= ============================ ======== ============ =========== =========== ==========
tt        34.4 / 33.9 / 29.3           49.83    -0.03        0.5         208         175
ss_cold   35.4 / 34.7 / 36.0           49.78    -0.02        0.2         251         211
ff_cold   22.9 / 23.0 / 18.5           49.75    0.00         0.8         81          230
ss_hot    failed (see below)           49.84    0.00
========= ============================ ======== ============ =========== =========== ==========

At ss_hot every run starts from the tt nodesets by gmin stepping, and the operating points of the VCC
5% up run and of BAND0 at 0.85 V failed by gmin and source stepping, so ngspice's errors void the run
and no margin or pushing figure is counted there. A second run failed at the same VCC 5% up run. The
same operating point with the nodesets of commit 93f4af1 failed as well. The same operating point, solved on its own with the
corrector's level 0.8 mV away, converged by gmin stepping in 54 s. The starts that follow the corner,
which are being generated for the clock path benches, are meant to remove this fallback.

The figures below come from the ring bench of the CI run on commit dc6b694, on the extracted ring. The
same figures on the schematic, with the old and the new loads, are compared in the datasheet's section
Drawn ring. Band edges f(0.35 V) / f(0.85 V) in GHz and margins in %:

========= ================== ================== ================== =====================================
Corner    BAND0 (0.81 GHz)   BAND1 (1.35 GHz)   BAND2 (2.7 GHz)    Margins r162 / r270 / r540
========= ================== ================== ================== =====================================
tt        0.529 / 1.224      0.887 / 2.012      1.895 / 4.023      34.7 / 34.3 / 29.8
ss_hot    0.439 / 0.964      0.742 / 1.594      1.602 / 3.204      19.0 / 18.1 / 18.7
ss_cold   0.462 / 1.088      0.781 / 1.802      1.656 / 3.636      34.3 / 33.5 / 34.7
ff_cold   0.622 / 1.541      1.035 / 2.511      2.190 / 4.994      23.2 / 23.3 / 18.9
========= ================== ================== ================== =====================================

The highest end at ss_hot and the lowest end at ff_cold limit every band. Gain near the preset in GHz/V,
with the preset VCTL:

========= ================== ================== ==================
Corner    BAND0              BAND1              BAND2
========= ================== ================== ==================
tt        2.47 at 0.628 V    3.68 at 0.617 V    5.48 at 0.573 V
ss_hot    2.10 at 0.707 V    2.81 at 0.709 V    3.82 at 0.697 V
ss_cold   3.05 at 0.674 V    4.15 at 0.666 V    6.10 at 0.635 V
ff_cold   3.61 at 0.569 V    4.59 at 0.561 V    5.14 at 0.495 V
========= ================== ================== ==================

The gain is the slope between the last two runs near the preset, which can lie up to 0.1 V apart where the
first estimate fell on the flat bottom of the curve. The slope at the preset itself is then steeper. On
the schematic with the old loads, BAND0 at tt gave 2.18 GHz/V between runs at 0.537 and 0.637 V and
2.9 GHz/V between runs at 0.62 and 0.64 V. The lane model takes the curve as the bench writes it, so its
loop gain is low by that ratio in such a case.

Supply pushing in BAND2 near the preset, duty cycle at the clk_buf output, smallest amplitude and the
frequencies at VCTL 0 and VDD in BAND2, from the same run:

========= =========== =========== ======== =========== =================
Corner    df/dVDD     df/dVCC     Duty     Amplitude   f(0) / f(VDD)
          (MHz/V)     (MHz/V)     (%)      (mV)        (GHz)
========= =========== =========== ======== =========== =================
tt        0.5         218         49.69    220         1.841 / 4.078
ss_hot    0.2         236         49.85    202         1.522 / 3.268
ss_cold   0.2         258         49.69    207         1.642 / 3.652
ff_cold   1.1         90          49.59    234         2.151 / 5.033
========= =========== =========== ======== =========== =================

The ring oscillates at every run from VCTL 0 to VDD at every corner, ss_cold included. VDD pushes the ring
by at most 1.1 MHz/V against a VCTL gain of 3.8 to 6.1 GHz/V in BAND2 (review finding L5). The VCC pushing
comes from the swing reference, 0.124 VCC below VCC. The CPU time of a ring run was not recorded in the CI
run. On the schematic with the old loads a run took 148 to 233 s.

Curve deck
----------

``benches/ring_curve.sp`` gives the lane model the ring's frequency against VCTL in each band, the top
band's preset and the duty cycle at the ``clk_buf`` output. It carries the ring, ``bias_gen``, ``clk_buf``,
``dcc``, ``div_cml2`` and ``pd_hogge`` as ``benches/ring.sp`` does, with capacitors in place of the
demultiplexers and the clock crossing. The blocks bench runs it with runs near the preset in every band,
and the lane's own model run with runs near the preset in the top band only.

Each run counts one period of RINGP - RINGN from the first crossing of either sign after it has settled
for 1.25 expected periods plus 0.15 ns. A run with fewer than three crossings is repeated once 1.6 times
longer. The expected frequency is chosen below the run's own, so the settling is at least that long:

================================ ==================================================================
Runs, in this order              Expected frequency
================================ ==================================================================
BAND2 at 0.35 and 0.85 V         0.55 and 1.15 times the target, below every corner's
BAND0 and BAND1 at 0.35 and      BAND2's frequency at the same VCTL times 0.263 and 0.285 (BAND0)
0.85 V                           or 0.445 and 0.47 (BAND1), if that is higher, which is the lowest
                                 ratio over the four corners less about 5%
near the preset                  0.75 of the straight line between the band's nearest runs below
                                 and above, but at least the frequency of the run below
================================ ==================================================================

The first run near the preset lies on the straight line between the band's ends, and the second is a
secant step towards the end on the target's other side. While the last two runs near the preset lie on
one side of the target and the last is more than 2% from it, up to two more secant steps follow. A step
that would leave the bracket of the target (the nearest runs below and above it) interpolates between the
bracket's ends instead, so every run lies between 0.35 and 0.85 V, where the band rises. The preset is
interpolated between the bracket's runs, which is how the model reads the curve, and the deck fails if the
written curve does not rise with VCTL. The duty run searches the corrector's level as the ring bench
does, from VCC - 0.325 V with a first slope of 8.9e6 V/s a volt, where the CI run on commit bdb3615 found
levels of VCC - 0.3226 to VCC - 0.3259 V at the four corners.

The maximum step is 8 ps in BAND0 and BAND1 and 6 ps in BAND2, and the deck uses KLU, which gave the
same crossings as the default solver (BAND0 and BAND2 at 0.6 V at tt) in three quarters of the time,
below 80 C. At the hot corners the deck keeps the default solver and its operating points go straight to
gmin stepping (see Failures met below).

The model (``model/cdr.cpp``, ``RingCurve``) needs VCTL and frequency both rising, holds the end values
outside the table, and takes the gain at the preset as the slope of the segment that holds it. The runs
near the preset are 20 to 120 mV apart, so that slope is an average over the segment.

The blocks bench on this deck (``signoff sim signoff/bierate.toml blocks --corner CORNER`` on commit
150bb1c, extracted ring, on the shared machine with other simulations running) gives the band ends below,
against the CI run on commit bdb3615 with the old deck. The CPU time is the curve deck's, its loading and
every operating point included.

========= ============================= ============================= =================== ================
Corner    Ends r162 / r270 / r540       Same, CI run on bdb3615       Preset r540, duty   Curve deck CPU
          (GHz)                         (GHz)                                             before / after (s)
========= ============================= ============================= =================== ================
tt        0.560-1.273 / 0.936-2.091 /   0.561-1.274 / 0.936-2.091 /   0.5529 V, 49.80 %   137 / 106
          1.986-4.164                   1.985-4.167
ss_hot    0.462-0.999 / 0.778-1.652 /   0.462-1.000 / 0.778-1.654 /   0.6742 V, 49.85 %   430 / 357
          1.670-3.313                   1.670-3.314
ss_cold   0.492-1.132 / 0.827-1.875 /   0.493-1.133 / 0.827-1.875 /   0.6175 V, 49.76 %   158 / 132
          1.740-3.767                   1.740-3.769
ff_cold   0.663-1.607 / 1.099-2.614 /   0.664-1.607 / 1.099-2.614 /   0.4715 V, 49.74 %   227 / 156
          2.307-5.171                   2.303-5.176
========= ============================= ============================= =================== ================

Every end moved by less than 0.2%, and most by less than 0.1%. The top band's 0.35 V end at ff_cold moved
most (+0.17%), from the step of 6 ps against 5 ps. Before the quarter period of extra settling, BAND0's
0.35 V end at ss_cold read 0.491 GHz, 0.32% low, and a 6 ps step gave the same. At ff_cold BAND0 now has
runs at 0.428, 0.492, 0.541 and 0.602 V (0.666, 0.683, 0.740 and 0.918 GHz), and its preset is 0.565 V.

With these curves the blocks bench gives every model row at every corner:

========= ========================= ========================= ========================= ==========
Corner    Jitter transfer (MHz),    Tolerance at 20 MHz       Tolerance at 100 MHz      Lock (us)
          1.62 / 2.7 / 5.4 Gb/s     (UIpp)                    (UIpp)
========= ========================= ========================= ========================= ==========
tt        4.76 / 10.09 / 11.06      0.535 / 0.441 / 0.286     0.540 / 0.497 / 0.356     43.67
ss_hot    4.95 / 9.97 / 9.69        0.514 / 0.434 / 0.254     0.529 / 0.486 / 0.313     43.67
ss_cold   5.24 / 10.19 / 10.97      0.530 / 0.452 / 0.258     0.546 / 0.520 / 0.322     43.67
ff_cold   5.57 / 10.48 / 9.26       0.540 / 0.443 / 0.287     0.546 / 0.501 / 0.343     43.67
========= ========================= ========================= ========================= ==========

With ``tests/faults/pump_tail_ratio.patch`` applied to a copy of commit 271b35c, the blocks bench at
ff_cold gives ``jtol_100m_r540_ui`` = 0.140 UIpp and ``jtol_20m_r540_ui`` = 0.121 UIpp (0.343 and 0.287
clean), so ``jtol_r540_100m`` misses as the planted fault requires, where before it gave no value.

The whole blocks bench took 400 s of CPU at tt, 674 s at ss_hot, 446 s at ss_cold and 498 s at
ff_cold. The load of the machine moved single runs by up to a third (the curve deck took 101 s at ss_cold
in an earlier run with less settling and 132 s in this one). At ss_hot the curve deck's 14 operating
points go by gmin stepping (about 20 s each), which is most of its time. At the other corners most of the cost is the time steps of BAND0, whose periods are the
longest. At ff_cold the deck needs 17 runs against 14 at the other corners, because BAND0 and BAND1 are
flat up to about 0.5 V and their first runs near the preset land there.

Failures met
~~~~~~~~~~~~

*A curve run above the control range at ff_cold.* In the CI run on commit bdb3615 (blocks bench, ff_cold,
extracted ring) BAND0's first two runs near the preset fell on the flat bottom of the curve (0.427 V at
0.667 GHz and 0.492 V at 0.681 GHz), and the secant step through them went to 1.2 V, clamped to 0.9 V.
There the band had flattened (1.60678 GHz against 1.60719 GHz at 0.85 V), and the model rejected the
curve, so the blocks bench gave no jitter transfer, tolerance or lock figure at ff_cold. A secant step
now stays inside the bracket of the target and falls back to interpolating between the bracket's ends,
and up to two steps follow the first. The deck also checks that its curve rises.

*KLU operating points failed at ss_hot.* With KLU at every corner, the blocks bench at ss_hot (tree of
commit 473b323 before the solver moved into ``.control``) stopped, first at the singular matrix that KLU
reports in the plain Newton steps before gmin stepping, which the bench counts as a fault, and then with
``option noopiter`` at BAND2 and 0.684 V, where dynamic and true gmin stepping, source stepping and the
transient operating point all failed. The deck now selects KLU only below 80 C.

*Plain Newton steps fail at 105 C from the exact solution.* At ss_hot the operating point of the curve
deck falls back to gmin stepping even from nodesets on all 2443 nodes of its own solution, and so does
``bias_gen`` alone with its loads. In ``bias_gen`` alone with the ss_hot kit sections, Newton steps from
that solution converged at 60, 80, 95 and 103 C and failed at 100 and 105 C, each failure with a NaN in
the HBT self-heating and a singular matrix at an inner node of ``XR3``'s rppd. Holding the 16 nodes of
``bias_gen`` or the HBT thermal nodes by ``.ic``, 1000 Newton iterations, the transient operating point
(``optran``) and spice3 gmin stepping did not mend it. From the exact solution, source stepping alone
(``.option noopiter gminsteps=0``) took 10.2 s against 29.7 s for dynamic gmin stepping (one operating
point, loaded machine), and from the tt nodesets source stepping failed. A start of its own for ss_hot,
solved that way, was tried with a trial option of ``benches/start_points.py``. Its first pass by gmin
stepping left the divider's holding latch balanced, as for the pump deck, and its second pass, with the
latches held by ``.ic``, failed at BAND0 and 0.7 V, so no ss_hot set was written and the option was taken
out again. The curve deck at ss_hot therefore still starts from the tt set, and its 14 operating points
by gmin stepping take most of its time (ring CPU 357 s against 382 to 430 s before, see above).

Divider bench
-------------

``benches/divpfd.sp`` drives ``clk_buf``, ``div_cml2``, the clock's ``cml2cmos`` on CK2Q, ``div_cmos``
and ``pfd`` from a stand-in for the ring at exactly 1.2 times each band's clock (0.972, 1.62 and 3.24 GHz),
with the detector's and demultiplexers' clock loads and an 80 fF stand-in for the deserializer's clock
pins. ``bias_gen`` feeds the blocks as in the lane. The stand-in is a sine on each side around VCC less 6%
behind the band's load and switch (3.21 kOhm in BAND0, 1.69 kOhm in BAND1, 610 ohm in BAND2). Ring runs
near 1.2 times the target give 98 mV a side at ss_hot to 143 mV at ff_cold, and the bench takes the least
(4.1% of VCC) at every corner. ``pfd`` compares DIVCLK with a 135 MHz REFCLK through 50 ohm. RATE1 RATE0
are 00, 01 and 10 for 1.62, 2.7 and 5.4 Gb/s.

Each rate is one transient that runs 2 ns, then 5/3 of a DIVCLK period and 1.6 CK periods, at a maximum
step of 8 ps at 1.62 and 2.7 Gb/s and 6 ps at 5.4 Gb/s. The deck counts the CK rising edges in one DIVCLK
period from the first DIVCLK edge after 2 ns, in a window that starts half a CK period before a CK edge,
and prints ``ratio_r162``, ``ratio_r270`` and ``ratio_r540``. The first DIVCLK edge comes within two thirds
of a period (divide by 3), and the count needs one CK edge after its window, which ends at most half a CK
period after the DIVCLK period. It fails when fewer than three DIVCLK edges or two CK edges come or when the
detector gives no DN pulse, which it must with DIVCLK above REFCLK. It uses KLU below 80 C and the default
solver, straight to gmin stepping, at the hot corners, as the curve deck does. A start of 1 ns was tried,
but at ss_hot the DIVCLK period after it was 5.68 ns against 6.17 ns, so the count began in the
divider's start-up (it still came to 6), and the start stays at 2 ns.

========= ============== ============== ============== ============ ================
Corner    r162           r270           r540           CPU (s)      Wall time (s)
========= ============== ============== ============== ============ ================
tt        6              10             20             145          163
ss_hot    6              10             20             250          260
ss_cold   6              10             20             166          181
ff_cold   6              10             20             164          168
========= ============== ============== ============== ============ ================

The figures are from ``signoff sim signoff/bierate.toml divpfd --corner CORNER`` on commit c820aa3 (schematic
blocks, loaded shared machine). The deck before these changes, run on the same netlist at tt right after,
took 179 s. At ss_hot each operating point goes by gmin stepping without KLU, which costs about 20 to 25 s,
and the time steps take about 60 s a rate.

The count is taken from the first DIVCLK period after 2 ns, which depends on the state in which the
operating point leaves ``div_cmos``. With source stepping instead of gmin stepping at ss_hot (a trial copy
of the deck of commit c820aa3) the operating point came out in another state, the DIVCLK period after
2 ns at 5.4 Gb/s was 5.82 ns against 6.17 ns, and ``ratio_r540`` read 19. With the start that the deck
uses the period is 6.17 ns at every corner, but a count that skips the first DIVCLK period would not
depend on the start, at the cost of one more DIVCLK period (6.17 ns) in every run.

The ring's own top is beyond the divider chain. At ss_cold ``div_cmos`` still divides CK2 from the clock's
``cml2cmos`` at 1.70 GHz (ring at 3.40 GHz), 5% above the top band's 1.2 times, and DIVCLK stops at
1.725 GHz. With VCTL at VDD the ring runs at 3.74 GHz in BAND2 at ss_cold, where the crossing gives CK2 a
swing of only 0 to 0.69 V (VDD 1.14 V). Without DIVCLK edges the detector reads the ring as too slow and
pushes it faster still, so the frequency loop must never drive the ring into this range. The logic starts
acquisition from VCTL at VSS, and the loop's overshoot is small, which keeps the ring well below the limit.

Divider bench at ff_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot_low (ff, VDD 1.14 V, VCC 2.375 V, 105 C) the operating point of the divider bench still fails
in the 5.4 Gb/s run. The attempts on top of those listed in ``doc/notes/lane_runtime.rst``:

- With KLU (tree of commit 473b323 with KLU in the deck's ``.option`` line) the 1.62 Gb/s run failed as
  well, by dynamic and true gmin stepping, source stepping and the transient operating point.
- ``benches/start_points.py divpfd --corner ff_hot_low`` with a trial option that solves a corner by
  source stepping alone failed from the ss_hot_fastrc nodesets. Its last pass, gmin stepping without
  nodesets, solved the 1.62 and 2.7 Gb/s runs and the 5.4 Gb/s run with VDD 5% up, and failed in the
  nominal 5.4 Gb/s run and the one with VCC 5% up.
- From nodesets on every node of that VDD 5% up solution, the nominal 5.4 Gb/s run failed by gmin
  stepping and by source stepping alone.
- A DC sweep of the temperature from 27 C, meant to carry a solution up to 105 C, failed in its operating
  point, although the same deck's operating point converged at 27 C, and was not taken further.

``signoff sim corners/crossed.toml divpfd --corner ff_hot_low`` on commit c820aa3, which goes straight
to gmin stepping at the hot corners, now counts ``ratio_r162`` = 6 and ``ratio_r270`` = 10 there (150 s of
CPU). The 5.4 Gb/s run still fails by dynamic and true gmin stepping, source stepping and the transient
operating point, so ``ratio_r540`` has no value at ff_hot_low. A copy of that run's deck with
``bias_gen``'s VB1 held at 0.6594 V by ``.ic`` through the operating point, the ring bench's hold at
this corner, failed in the 5.4 Gb/s run the same way.

Thin-oxide stress bench
-----------------------

``benches/lv_stress.sp`` includes the lane's own netlists (``benches/lane_netlist.sp`` and
``benches/lane_words.sp``, with the channel) and sets VCC to 2.625 V and VDD to 1.26 V. It solves the
operating point with VCTL held at 0.6 V (a source behind 1 Ohm) at the corner's temperature and at 105 C and writes both as ASCII raw
files. ``benches/lv_stress.py`` reads the deck and everything it includes, finds every sg13_lv_nmos and
sg13_lv_pmos with its four terminals named as ngspice names them, and prints the largest voltage between any
two terminals as ``lv_vmax_v``. The limit, 1.32 V, is the kit's 1.2 V rating of the thin-oxide devices plus
10%. The row ``lv_terminal_max`` is held at ss_hot and ff_cold, because the deck sets the supplies and
temperature itself and the corners differ only in process.

========= ============ ======================================================
Corner    lv_vmax_v    Worst device
========= ============ ======================================================
ss_hot    1.262 V      ``xbanddrv.x2.xmop`` drain to source (BANDG2 at VCCL)
ff_cold   1.268 V      the same at 105 C; 1.260 V gate to bulk in ``cp_hogge`` at -40 C
========= ============ ======================================================

The figures are from the CI run on commit dc6b694, which checks 988 thin-oxide devices, the extracted
ring's band switches among them. The band driver's output PMOS sees VCC - VCCL, which ``bias_gen`` holds
at about 1.26 V at the highest VCC.

Failures met during design
--------------------------

*The band driver latched the wrong way.* The first ``band_drv`` was a latch (lv PMOS to VCC, hv NMOS to
VCCL) written through hv PMOS cascodes with their gates at VCCL. A cascode stops its node at VCCL + \|Vth\|,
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

*The ring followed VDD.* ``vco_bias`` compared VCTL with VDD/2 from two rppd, so the ring moved with VDD at
about half its VCTL gain. The reference now comes from ``bias_gen`` (VREF, 0.58 VBG) through an rppd and
cap_cmim filter. At tt the bench measures 0.3 MHz/V from VDD against 5.4 GHz/V from VCTL.

*The operating point failed in every mismatch sample.* The ring's balanced state is its only DC solution,
so the clock at the ``clk_buf`` output was left to mismatch (about 80 mV in sample 6 at BAND0 and 0.35 V,
from 2.6 mV at the ring), and with it the state of every latch of the divider, the detector and the
demultiplexers and of the clock crossing's ``cml2cmos``. Without mismatch these sat balanced. Gmin stepping
failed wherever it had to leave the balanced latches, with every node at NaN at once and ``bias_gen``'s Q1
named only because the solve gave up there. Bias-core nodesets, nodesets from the nominal operating point,
rshunt, other gmin and source stepping settings, a held kick and start currents each converged some runs
and not others, and KLU warned of a singular matrix at tt without mismatch. A decided clock alone (``.ic``
on CKP and CKN) converged sample 6 but not sample 1, and nodesets on the holding latches under gmin
stepping failed even without mismatch. The fix is the start described under Operating point start: the
clock held decided by ``.ic``, every holding latch set to one state and plain Newton steps from generated
nodesets on every node, which follow the band, VCTL and the supplies. Every operating point of the ten
samples then converges without gmin stepping. With breakpoints only at VCTL 0, 0.35, 0.85 and 1.2 V,
sample 1 still fell back to gmin and source stepping at BAND0 and 0.62 V, and so did a sample with
nodesets from the ``vco_bias`` before its last change, so the nodesets must be regenerated after every
circuit change.

*Sample 7 stopped in BAND1 on the schematic ring.* With the new start, mismatch sample 7 stopped at about
1.06 ns in BAND1 at VCTL 0.85 V and 0.62 V with a time step too small in the common-mode follower of the
clock crossing's ``cml2cmos`` (``xc2cclock.xq5``). Its operating point converged by plain Newton steps with
the ring balanced and every latch in its state, and the same run without the ``.ic`` oscillated to the end.
The run therefore had no BAND1 margin, and clock_duty_mismatch stayed open although its duty figure
(51.51%) was printed. In the CI run on commit 7565fb9 sample 5 stopped the same way at 2.54 ns, after
printing 49.78%. The eight other samples gave 49.68 to 52.18%. On the extracted ring with the new loads
(CI run on commit dc6b694) every sample ran to the end, and the ten duty values are 46.19 to 50.90%.
Sample 6 (46.19%) was below the 47% limit, so clock_duty_mismatch was open on its value. The duty
corrector ``dcc`` now holds the duty at the ``clk_buf`` output (see ``doc/notes/dcc.rst``). With it, on
the extracted ring (``signoff sim signoff/bierate.toml ring --corner tt --samples 10`` on commit 3697ab0), the ten samples give 48.77 to 51.23% (mean 49.88%, sigma 0.76
point against 1.52 before), and sample 6 gives 51.23%. The corrector's own mismatch now sets the spread.

Three attempts at the mismatch start are recorded above: nodesets on every node from the nominal operating
point (every sample in BAND2, not BAND0 in sample 6), bias-core nodesets with stepping options, start
currents and KLU (some runs each), and the decided clock with generated nodesets (every operating point,
then samples 5 and 7 stop in the clock crossing's transient).

*The duty cycle was not measured in two mismatch samples.* In samples 3 and 8 the ring ran 6 to 7% below the
top band's target near the preset, and the clock edge after the second period came after the end of the
run, so the deck printed no duty_pct. The retry only looks at the ring's own crossings. That run now goes
on for one more expected period.

*A kick held through the operating point broke it at -40 C.* The held kick tilted the ring, and at ff_cold
and ss_cold the operating point then failed where the balanced one converged. It also disturbed the
HBTs' temperatures, which settle over about 5 ns. As it no longer helps with mismatch, the bench uses the
lane's start.

*The operating point failed at ss_cold with bias_gen feeding the bench.* The old bench with ideal currents
converged. Without the clock latches it converged, so the latches are again the cause. An rshunt of 1e7
converged but moved VREF by 3% and VCCL by 35 mV, and an rshunt of 1e8, more gmin or source steps, a clock
held decided by a current into CKP and nodesets on ``bias_gen`` did not converge. A gmin of 1e-10 S
converged at some VCTL, and 1e-9 S converged at every run of the bench with VREF and VCCL unchanged to
0.1 mV. The deck sets 1e-9 S, and so does ``benches/divpfd.sp``, with the same reltol.

*Large steps stopped runs with too small a time step.* Maximum steps of 10 and 12 ps stopped runs in every
band in the VBIC model (``bias_gen``'s Q1, a ``clk_buf`` input, a ``div_cml2`` latch), and so did releasing
the held kick within 30 ps, so the steps stay at 5 and 6 ps.

*The divider count was one short at ss_cold.* Counting CK edges from one DIVCLK edge to the next gave 19
at 3.24 GHz, while the DIVCLK period was 20.000 CK periods. The chain's delay from CK to DIVCLK was within a
fraction of a picosecond of a whole number of CK periods, so a CK edge fell on the end of the window. The
window now starts half a CK period before a CK edge.

*The divider bench's DN pulses were the detector's held data.* The first ``benches/divpfd.sp`` named the
``pfd`` outputs UP and DN like the held data nets of ``pd_hogge``, so DN was tied to VCC - 0.25 V through
50 ohm, the pulse check read 2.17 V and passed, and the operating point failed at ss_cold. The outputs are
now PFD_UP and PFD_DN. With that fixed the deck's operating point converges at ss_cold in every band.

*The ring's gain at the preset spread 1.8 times over the corners.* With nine twentieths on a plain pair, the
top band's gain at the preset was 3.21 GHz/V at ss_hot and 5.90 GHz/V at ss_cold, and the jitter transfer
bandwidth spread 2.1 times, wider than its window. The slow ring at ss_hot needed only a small cross-coupled
share and sat on the flat upper end of the steering curve. The pair now steers 13 twentieths and four are
taken off the cross-coupled side (see above), and the phase pump's current rises with temperature.

*A swing that rose with temperature did not speed up the hot ring.* The hot ring is slow mainly because
of its HBTs: at ss_hot with only the ring's HBTs held at -40 C, BAND2 ran at 3.49 GHz at 0.85 V against
3.15 GHz. A swing reference proportional to absolute temperature (0.39 V at 105 C, 0.24 V at -40 C, forced
in a trial deck) moved that point only to 3.21 GHz and ff_cold's to 4.86 GHz, and left the tuning span's
ratio unchanged. The swing reference stays at 0.124 VCC.

*An unequal steering pair only moved the curve.* A VCTL side of 4 or 10 um against 40 um on the reference
side moved the presets by 0.2 to 0.4 V but left the gain's spread over the corners where it was, because
in weak inversion the width ratio acts as an offset. The shape now comes from the subtraction.

*A pass PMOS leaked the always-on leg.* The first subtractor sank four units at the VCTL side's drain and
passed the rest to ``ICC`` through an hv PMOS with its gate at VSS. Above the presets the sink pulled the
drain below ``ICC``, which then carried only the always-on leg, and the PMOS conducted backwards, so the
leg went into the sink and the cross-coupled share fell to zero. The subtraction is now done in
mirrors, and the always-on leg feeds ``ICC`` on its own.

*The subtractor raised the cross-coupled share to 0.48.* With 8 um / 1 um NMOS and 1 um / 1 um PMOS mirrors,
each mirror's output sat about 1 V from its diode, and their channel-length modulation gave the VCTL side
4 to 6 % more than its own current, so the cross-coupled pairs took up to 0.48 of the tail (0.93 of the
signal pairs). Mirrors of 4 um length bring it to 0.46 to 0.47. A diode of 8 um / 4 um instead lifted the
VCTL side's drain until that PMOS left saturation, and the top band's largest share fell to 0.28, so the
NMOS pair is 160 um wide.
