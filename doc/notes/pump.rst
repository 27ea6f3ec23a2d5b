Charge pumps, phase-frequency detector and loop filter
======================================================

This note covers the four blocks between the detectors and the ring's control
voltage: ``cp_hogge`` (the phase loop's pump), ``pfd`` and ``cp_pfd`` (the
frequency loop), and ``loop_filter``, which both loops share. The numbers below
come from ngspice runs of the blocks on their own. They are schematic figures
with estimated wire loads and no layout.

Phase loop pump (cp_hogge)
--------------------------

The pump takes the detector's error pulse X and reference pulse Y as CML
signals that have already passed an emitter follower in ``pd_hogge``, so each
side swings between VCC - Vbe and VCC - 0.25 V - Vbe. Two npn pairs of the
smallest size steer their tails at full swing. The error pair carries 32 units
and the reference pair 16 units, where a unit equals the pump current I. The
collector of the error pair's XP side and the collector of the reference pair's
YN side are summed in one thin-oxide PMOS diode on VCC. A sixteenth of the summed
current is mirrored through a thick-oxide PMOS cascode, and a constant sink of
one unit takes I away again. The sink is 0.33% narrower than a tail unit, which cancels the base
current of the steering pairs and their small dynamic error at lock. The net
current into VCTL is therefore::

    I(VCTL) = 2I duty(X) - I duty(Y)

and it is zero when X is exactly half as wide as Y.

Sign convention. Current flows into VCTL while XP is above XN. A wide X pulse
(the clock is late against the data) raises VCTL, which speeds the ring up. A Y
pulse (YP above YN) pulls VCTL down. If the detector's X polarity is the other
way round, swap XP and XN at the instance, never inside the pump.

The current code ICP[2:0] sets I. The pump's reference comes from the Vbe
difference of two HBTs (16:1 in area, fed from IBIAS) across an rppd, so it
rises with temperature about as T^0.8 and its product with the filter's rppd
resistor carries no sheet-resistance spread. It feeds a diode of eight 6.25 uA
segments at 27 C, and (3 + code) segments are switched by the code into a PMOS
mirror that feeds the core's reference diode. Every tail, the sink and the
cascode biases mirror that one diode, so the code scales the error current 2I
and the reference current I together, and their ratio is set by device count
alone::

    I = 0.3125 uA x (3 + code)      at 27 C, about 1.2 times that at 105 C

The ring's gain at its preset falls when hot, and the rising reference holds
the loop gain (ring gain x detector gain x I R) within 1.5 times over the four
corners. The code's step is 33% at code 0 and 11% at code 7. The logic's codes
are 1, 3 and 1 at 5.4, 2.7 and 1.62 Gb/s, and the lane's deck takes the code that
the logic's lock run ends with (see the ring and model notes for the figures).

The collectors sit on thin-oxide PMOS diodes in an n-well at VCC (W = 0.6 um,
L = 1.85 um, thirty-two on SUM and two in the up source). With every steering
current on SUM (X high, Y low, 48I) their gate and drain sit 0.79 V below VCC
at code 3 and 0.92 V at code 7 at tt, and 1.02 V at code 7 and ss_hot. That
keeps every thin-oxide device below 1.26 V across its terminals and forward
biases the steering pairs' base-collector junctions by at most 0.27 V (code 7,
ss_hot), and by 0.11 V at code 7 and tt. These are operating points of the pump
on its own with half the present device count and tail currents, which is the same
current density. The tails, the sink and the reference diode are one unit
(W = 12 um, L = 24 um) so that their 16:8:1 ratio holds. Each tail and the sink
has a one-transistor regulated cascode that holds its drain at the same voltage,
so the ratio does not move with VCTL or with the emitter voltage. The tail
cascodes have one 2 um finger for each 8I to keep the emitter nodes light.

The summed current on SUM averages about 16I at lock, and the gate area on SUM
sets the pump's own pole, which is the lag of the output current behind the
duty of X and Y. It is short because the collector diode and the up source are
1.85 um long. The lag falls as the square root of I, so it is longest at the
lowest code. A pump trial (the pump on its own, X and Y at lock, X widened by
46 ps at once) gives the time to 63% of the step at code 3 in the table below.
The pdcp bench gives 1.5 to 2.0 ns at code 4 and 1.7 to 2.1 ns at code 3
(``lag_ns``, see below), a pole of 75 to 104 MHz, against the loop's bandwidth
of about 10 MHz.

.. list-table:: cp_hogge at code 3, pump trial, schematic, commit 28e69a0
   :header-rows: 1

   * - Corner
     - To 63% (ns)
     - To 90% (ns)
     - Power (mW)
   * - tt
     - 1.48
     - 2.84
     - 0.44
   * - ss_hot
     - 1.63
     - 3.16
     - 0.44
   * - ss_cold
     - 1.56
     - 2.95
     - 0.31
   * - ff_cold
     - 1.35
     - 2.57
     - 0.43

The power is the pump's own VCC and VDD current at lock, IBIAS excluded. With
the former 3.7 um devices the same trial gave 3.72 ns (tt) and 4.20 ns (ss_hot)
at code 3.

EN only chooses where the pump's output currents go. Every bias, tail,
cascode and mirror runs while EN is low, and the up current and the sink are
steered by small thin-oxide switches either into VCTL or into a parking node.
A follower holds the parking node at VCTL, so the source and sink see the same
voltage in both states and nothing has to settle when EN rises. The follower is
a thick-oxide PMOS pair on VCC with a tail of 6I and an NMOS mirror, which
covers VCTL from 0 to 0.9 V and the parked current between -I and 2I. With EN
low VCTL sees only the off switches, whose drain and source sit within the
follower's offset of each other.

.. list-table:: cp_hogge ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - XP, XN
     - in
     - error pulse, CML one Vbe below top level
   * - YP, YN
     - in
     - reference pulse, CML one Vbe below top level
   * - EN
     - in
     - CMOS, VDD steers the currents into VCTL
   * - ICP2, ICP1, ICP0
     - in
     - CMOS current code, ICP2 the most significant bit
   * - IBIAS
     - in
     - 100 uA pushed in by ``bias_gen``
   * - VCTL
     - out
     - current into the loop filter, 0.35 to 0.85 V
   * - VCC, VDD, VSS
     - supply
     - 2.5 V, 1.2 V, 0 V

Loop filter (loop_filter)
-------------------------

An rppd resistor of 2.5 kOhm in series with 32 pF of cap_cmim sets the zero
near 2 MHz, and 1.6 pF of cap_cmim from VCTL to VSS (C1/20) smooths the pump
ripple. The reset switch from VCTL to VSS is a thick-oxide NMOS driven by RST
(VDD resets), chosen for its low leakage at 105 C. The filter occupies about
0.0225 mm2 of capacitor and resistor (C1 21,300 um2, C2 1,060 um2), before
spacing.

Phase-frequency detector (pfd)
------------------------------

Two edge-triggered flops with their D input tied high are clocked by REFCLK and
DIVCLK and drive UP and DN. When both are high, a NAND and four inverters clear
both flops, so each cycle gives both outputs a pulse of at least 0.58 ns. This
overlap removes the dead zone. EN low holds both flops clear, which forces UP
and DN low. The flops wait for the next rising edge after a clear, so the
detector also works as a frequency detector. UP high means REFCLK leads DIVCLK,
so the ring is slow and ``cp_pfd`` pumps VCTL up.

Frequency loop pump (cp_pfd)
----------------------------

A thin-oxide PMOS source and an NMOS sink of 100 uA each, mirrored from IBIAS,
are switched onto VCTL by UP and DN, each gated by EN. That is 20 times the
phase loop's I, as the frequency loop's damping needs. With EN low both
switches are open and VCTL sees only leakage.

Results
-------

The pump bench (``benches/pump.sp``, bench ``pump``) drives ``cp_hogge`` from
the lane's ``bias_gen`` and from X and Y at lock (X one UI wide, Y two UI wide,
1.35 GHz), each through an XOR load of 287 ohm and an emitter follower built as
in ``pd_hogge``. The pump works into the lane's ``loop_filter`` beside a
``cp_pfd`` held off, with VCTL and the filter's zero node started at 0.6 V. EN
rises at 2 ns through 1 kOhm with a 100 ps edge. ``vctl_step_mv`` is the
magnitude of the mean VCTL over 20 to 40 ns less its mean over 0.5 to 1.9 ns,
and ``vctl_kick_mv`` is the largest excursion after EN rises. A second pump
with X low, Y high and VCTL held at 0.6 V gives I at each code from operating
points.

The pdcp bench (``benches/pdcp.sp``, bench ``pdcp``) holds VCTL at ``{vctl}`` and
drives ``bias_gen``, ``clk_buf``, ``div_cml2``, ``pd_hogge`` and ``cp_hogge`` as in
the lane. The pump runs at the lowest code that the logic uses (code 1, set by
the ``.param icp2 icp1 icp0`` line, which the blocks bench may override). The
offset rows take it at 5.4 and 1.62 Gb/s at code 1 and at 2.7 Gb/s at code 3,
the codes that the logic runs at those rates. The
data is PRBS3 at the bit rate with 30 ps edges through the second CTLE stage's
67 ohm, 0.24 V below VCC when low. The demultiplexers' input latches load the
detector's streams.

The clock is the ring's output rebuilt at each corner, not the ring itself. At a
held VCTL the ring's frequency differs by up to 30% between corners, so the data
could not be placed against it before the run. The ring holds I (R + Ron) of
its loads at 0.124 VCC, so its output follows VCC. The source is the extracted
ring's waveform (fundamental and third to seventh harmonics) behind the drawn
band-2 load (rppd, 2 um x 3.15 um) and its switch, which follow the corner's
rppd and PMOS. The table gives the extracted ring's output in band 2 near
2.7 GHz at each corner and what the source uses. They come from a trial on the
``ring_alone`` deck's circuit (extracted ring, its bias and ``clk_buf``) with one
9 ns transient at a held VCTL, on commit 93f4af1. The
harmonics are given against the fundamental, as sin and cos of multiples of its
phase.

.. list-table:: Ring output at clk_buf's input, extracted ring, band 2
   :header-rows: 1

   * - Corner
     - VCTL (V)
     - f (GHz)
     - VCC less common mode (x VCC)
     - Fundamental, peak differential (x VCC)
     - 3rd (cos)
     - 5th (sin)
     - 7th (cos)
   * - tt
     - 0.57
     - 2.689
     - 0.0607
     - 0.1014
     - 0.068
     - -0.032
     - -0.014
   * - ss_hot
     - 0.70
     - 2.712
     - 0.0583
     - 0.0891
     - 0.083
     - -0.023
     - -0.006
   * - ss_cold
     - 0.65
     - 2.796
     - 0.0585
     - 0.0931
     - 0.081
     - -0.032
     - -0.013
   * - ff_cold
     - 0.47
     - 2.569
     - 0.0630
     - 0.1126
     - 0.047
     - -0.039
     - -0.025
   * - pdcp source
     -
     - 2.7
     - 0.060
     - 0.099
     - 0.070
     - -0.032
     - -0.015

The source uses the mean amplitude at every corner. A run at tt with the
corners' extremes instead (0.089 and 0.113 VCC, 15 ns ramp, commit 28e69a0)
moved the offset by at most 0.07 ps and the gain by 0.1%, because ``clk_buf``
restores the swing.

THETA, the clock's advance, holds the clock 0.1 UI late against the eye's
estimated centre for ``hold_a`` and then 0.1 UI early for ``hold_b``. The current
into VCTL is averaged over windows of 14 UI, which hold whole periods of the
pattern and of the half-rate clock, so the ripple cancels (a window of 7 UI left
19 nA between even and odd windows). Three windows 1.3 ns apart end each hold,
and as the pump settles geometrically their ratio gives the settled current. The
holds last 2.3 ns and 1.4 ns plus one window and two spacings, 7.5 and 6.6 ns
at 5.4 Gb/s, so a run at 5.4 Gb/s simulates 14.1 ns. ``offset_ps`` is the clock
edge against the data eye's centre where the line through the two settled
currents crosses zero (positive when the clock edge comes after the centre), and
``gain_ua_per_ui`` is the slope of that line. ``lag_ns`` is the first moment of
the step between the holds, the area between the settled current and the
response over the step in current, which is the delay of the current behind a
slow phase ramp. A ratio above 0.55, far slower than the pump's own settling,
leaves the last window as it is. The pump's summed node SUM starts at VCC - 0.55 V
(an ``.ic``), because a detector latch that comes up against the others leaves
SUM without current, and the node then takes about 10 ns to come down. The
clock's phase in each hold is the mean of its rising and its falling edges, so the clock's duty error (``edge_split_ps``, rising less
falling) stays out of the offset. The deck uses only ``{vdd}``, ``{vcc}`` and
``{vctl}`` from signoff, so it can run behind ``.include`` lines for a header
and a netlist, from the project's root or with it on ngspice's source path (the
deck includes ``circuits/pd_hogge.sp`` and ``circuits/div_cml2.sp``).

``rate`` sets the bit rate (5.4, 2.7 or 1.62 Gb/s), the clock at half of it, and
the ring band whose load and switch drive ``clk_buf`` (band 2: rppd 2 um x
3.15 um and 24 um PMOS, band 1: 1 um x 3.8 um and 10 um, band 0: 1 um x 6.7 um and
5 um, as drawn in ``vco_ring``). Bands 1 and 0 take band 2's amplitude and
harmonics against VCC. The ring holds I (R + Ron) of every band's load at
0.124 VCC, and each band's frequency is set by its load against the same stage
capacitance, so its swing and its shape over a period are about the same. The
ring bench does not report them by band. The eye's centre is estimated as
0.0491 UI times the rate in Gb/s of clock advance, from the 5.4 Gb/s runs, and
the holds reach a zero within 0.3 UI of it. At t = 0 THETA sits at the 5.4 Gb/s
run's first phase, where the start points were taken, and it reaches the first
hold's phase within 0.5 ns, so the clock path's latches start decided at every
rate.

With ``curve=1`` the clock then jumps to 0.3 UI early and ramps through 1.2 UI in
1.2 ``ramp`` (20 ns for each UI). Windows of 14 UI one CK period apart give the
curve, each placed at its clock phase plus ``lag_ns`` times the ramp rate, and
the first 0.2 UI of the ramp, where the lag builds up, is left out because the
ramp's end covers it again. The curve goes to ``pdcp_curve.txt`` (phase in ps, net
current in uA). Only the blocks bench asks for it, at 5.4 Gb/s.

The holds replaced a ramp of 20 ns each way, whose paired windows cancelled the
pump's lag only to first order. The lag falls as the summed current on SUM rises
with the phase, and the term of second order, tau x dtau/dphase x (ramp rate)^2
x gain, has the same sign on both passes. It put the zero 1.9 ps late at tt and
code 1 with the former pump, and it is why the offset moved with the ramp's
length (3.01, 2.64 and 1.84 ps at 15, 20 and 30 ns at ss_hot and code 4, see the
table below). Static errors of the pump scale with I, so their offset in ps does
not depend on the code. The charge that the steering pairs move at each edge does
not scale with I, so that part of the offset grows towards the low codes.

.. list-table:: cp_hogge, pump current I (uA) by code, pump bench, commit 5cea322
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 1.03
     - 1.07
     - 0.76
     - 0.98
   * - 1
     - 1.37
     - 1.42
     - 1.01
     - 1.30
   * - 2
     - 1.70
     - 1.77
     - 1.25
     - 1.61
   * - 3
     - 2.04
     - 2.11
     - 1.50
     - 1.93
   * - 4
     - 2.37
     - 2.45
     - 1.74
     - 2.25
   * - 5
     - 2.70
     - 2.79
     - 1.99
     - 2.56
   * - 6
     - 3.03
     - 3.12
     - 2.23
     - 2.87
   * - 7
     - 3.36
     - 3.45
     - 2.47
     - 3.19

The ff_cold column was rerun on commit 571f408 and agrees within 0.1 nA.

I follows 1/R of rppd through ``bias_gen``, so I R, and with it the loop's
proportional gain, does not follow the sheet resistance.

.. list-table:: cp_hogge, enable at code 1, pump bench, same runs
   :header-rows: 1

   * - Corner
     - Lasting VCTL step (mV)
     - Largest excursion (mV)
   * - tt
     - 0.021
     - 0.25
   * - ss_hot
     - 0.051
     - 0.21
   * - ss_cold
     - 0.024
     - 0.24
   * - ff_cold
     - 0.001
     - 0.28

.. list-table:: Detector and pump at code 4, pdcp bench, schematic blocks, no mismatch, commit 03eff66
   :header-rows: 1

   * - Corner
     - VCTL (V)
     - Offset (ps)
     - Gain (uA/UI)
     - Lag (ns)
     - Rising less falling edge (ps)
     - CPU (s)
   * - tt
     - 0.35
     - 0.77
     - 3.09
     - 1.74
     - 0.91
     - 108
   * - tt
     - 0.85
     - 0.87
     - 3.09
     - 1.68
     - 0.91
     - 109
   * - ss_hot
     - 0.35
     - 2.64
     - 3.38
     - 1.96
     - 0.98
     - 115
   * - ss_hot
     - 0.85
     - 2.67
     - 3.38
     - 1.89
     - 0.98
     - 112
   * - ss_cold
     - 0.35
     - 1.63
     - 2.40
     - 1.78
     - 0.90
     - 137
   * - ss_cold
     - 0.85
     - 1.60
     - 2.39
     - 1.72
     - 0.90
     - 134
   * - ff_cold
     - 0.35
     - 0.16
     - 2.80
     - 1.59
     - 0.88
     - 145
   * - ff_cold
     - 0.85
     - 0.21
     - 2.79
     - 1.53
     - 0.88
     - 144

The CPU time is that of the whole ``signoff sim`` run on the shared machine,
with a load of about nine on eight cores.

At code 3, the lowest code that the logic may be given, the same deck gives the
table below (VCTL 0.35 V, ``--at icp2=0 --at icp1=1 --at icp0=1``, commit 571f408).

.. list-table:: Detector and pump at code 3, pdcp bench, schematic blocks, no mismatch
   :header-rows: 1

   * - Corner
     - Offset (ps)
     - Gain (uA/UI)
     - Lag (ns)
   * - tt
     - 1.23
     - 2.71
     - 1.87
   * - ss_hot
     - 3.33
     - 2.95
     - 2.12
   * - ss_cold
     - 2.16
     - 2.11
     - 1.92
   * - ff_cold
     - 0.39
     - 2.45
     - 1.71

.. list-table:: Ramp length and start, pdcp bench, ss_hot, code 4, VCTL 0.35 V
   :header-rows: 1

   * - Ramp (ns)
     - Hold before (ns)
     - Offset (ps)
     - Gain (uA/UI)
     - Lag (ns)
     - Rising less falling edge (ps)
     - Commit
   * - 15
     - 0
     - 3.01
     - 3.20
     - 2.05
     - 1.26
     - 28e69a0
   * - 20
     - 0
     - 2.64
     - 3.38
     - 1.96
     - 0.98
     - 28e69a0
   * - 30
     - 0
     - 1.84
     - 3.38
     - 1.95
     - 0.65
     - 28e69a0
   * - 20
     - 10
     - 2.99
     - 3.29
     - 1.96
     - 0.41
     - 5cea322
   * - 30
     - 10
     - 2.03
     - 3.36
     - 1.96
     - 0.28
     - 5cea322

The runs at commit 28e69a0 set the ramp with ``--at ramp=...``, so their deck is
the one of commit 03eff66 with another ramp. The 20 and 30 ns ramps agree
within 0.02% of gain but 0.80 ps apart in offset, and no pair of lengths meets
both 3% and 0.5 ps (see the design notes). The lag scales as it should, because
the half-difference of a pair at the same phase was 1.33 times larger at 15 ns
than at 20 ns.

With the kit's mismatch models at tt and code 4 (seeds 1 to 20, VCTL 0.35 and
0.85 V, commit aa80c5f), 40 runs give offsets from -4.87 to 6.74 ps (mean
1.02 ps, sigma 3.16 ps). At code 7 with the former pump and clock
source they spread from -5.47 to 6.08 ps (sigma 2.74 ps). Each sample gives
the same offset at both VCTL within 0.14 ps.

.. list-table:: pdcp offset with mismatch, tt, code 4 (ps)
   :header-rows: 1

   * - Sample
     - VCTL 0.35 V
     - VCTL 0.85 V
   * - 1
     - 6.62
     - 6.70
   * - 2
     - -1.21
     - -1.10
   * - 3
     - 1.87
     - 1.96
   * - 4
     - -3.18
     - -3.20
   * - 5
     - 3.66
     - 3.78
   * - 6
     - 1.38
     - 1.48
   * - 7
     - -1.50
     - -1.39
   * - 8
     - 3.65
     - 3.74
   * - 9
     - 6.65
     - 6.74
   * - 10
     - -0.34
     - -0.24
   * - 11
     - 2.04
     - 2.12
   * - 12
     - 0.84
     - 0.92
   * - 13
     - -0.59
     - -0.44
   * - 14
     - 5.14
     - 5.28
   * - 15
     - 2.04
     - 2.11
   * - 16
     - -4.25
     - -4.34
   * - 17
     - 1.62
     - 1.71
   * - 18
     - -1.13
     - -1.07
   * - 19
     - 1.16
     - 1.23
   * - 20
     - -4.76
     - -4.87

The logic's codes came down to 1, 3 and 1 once the detector's gain was measured with a ramp of about
ten lags (see the model note), so the bench now runs code 1. At code 1 (``signoff sim`` of ``pdcp`` on
commit 12bf95f, schematic blocks) the corners give:

============ ================== ================== ============== ==========
Corner       Offset at 0.35 V   Offset at 0.85 V   Gain (uA/UI)   Lag (ns)
============ ================== ================== ============== ==========
tt           3.60 ps            3.61 ps            1.89           2.19 to 2.28
ss_hot       6.62 ps            6.57 ps            2.00           2.52 to 2.63
ss_cold      4.89 ps            4.85 ps            1.47           2.26 to 2.36
ff_cold      1.97 ps            2.08 ps            1.72           1.99 to 2.07
============ ================== ================== ============== ==========

The same 20 mismatch samples at tt give -8.53 to 12.03 ps (mean 4.8 ps, sigma 5.9 ps at VCTL 0.35 V).
Samples 11, 13 and 14 lie above the 10 ps limit at both VCTL, and three runs at VCTL 0.85 V (samples 2,
4 and 14) stopped with a time step too small in their operating point, so ``phase_offset`` is open. Going
from code 4 to code 1 doubles the spread for 1.75 times less current, so the offset comes from a mismatch
current that does not scale with the code. The likely part is the up mirror's threshold mismatch, which
the shorter collector mirror doubled to cut the lag, and the pump's own static offset at ss_hot grows
towards the low codes as noted above. This is the first attempt at code 1.

The CI run on commit bdb3615 gave all 40 runs, from -8.58 to 12.14 ps with samples 11, 13 and 14 above
10 ps at both VCTL.

Second attempt at code 1
~~~~~~~~~~~~~~~~~~~~~~~~

The up mirror was not the main part. Runs of the deck with the clock held at one phase near the zero
for 12 ns (tt, old pump, schematic), with the kit's mismatch switched off (``mm_ok=0``) everywhere but
in some blocks, moved the zero by -2.0, -0.8 and 2.2 ps in samples 14, 19 and 11 with only the pump's
own mismatch, and by 5.4, -9.8 and 4.9 ps with every other block's. In sample 14, ``pd_hogge`` with its
XOR gates alone moved it by 10.2 ps, the latches by 0.1 ps, the clock path by 0.2 ps and ``bias_gen``
by nothing. The pump alone with its bias (40 operating points at lock, X and Y low) gave an up mirror
error with a sigma of 20 nA, 2.0 ps at code 1. With the detector's mismatch in sample 14 the duty of X
and of Y (XP above XN, YP above YN) was the same as without it to six digits, while the net current
differed by 103 nA. The offset came from the shapes of the X and Y edges, whose uneven charge the
steering pairs passed on to SUM. At code 1 the error pair's tail was 22 uA against some tens of
femtofarads of cascode drain and junctions on its emitter node. The charge does not scale with I (in
sample 19 the other blocks' mismatch added 100 nA at code 1 and 120 nA at code 4), so its offset grows
as 1/I.

``cp_hogge`` now runs its tails at 32 and 16 units with a 1:16 up mirror (thirty-two collector
devices, the same two in the up source), which divides that charge by sixteen on its way to VCTL. The
steering pairs are the smallest npn (Nx=1) and the tail cascodes have one 2 um finger for each 8I. The
summed current and the gate area on SUM both double, so the pump's pole stays, and the current density
of every collector device, and with it the headroom, is unchanged. At the same fixed phase, samples 1
to 5 and 7 to 11 spread with a sigma of 4.2 ps on the old pump, 2.5 ps with the narrow cascodes and
Nx=1 pairs alone, and 2.5 ps on the new pump for samples 1 to 5 and 7 to 10 (1.5 ps without sample 3,
at -6.6 ps).

The detector bench now measures at two held phases instead of a ramp (see the bench above). On the
new pump with the held deck:

============ ================== ================== ================ ============
Corner       Offset at 0.35 V   Offset at 0.85 V   Gain (uA/UI)     Lag (ns)
============ ================== ================== ================ ============
tt           -0.58 ps           -0.40 ps           1.596, 1.597     2.08, 2.00
ss_hot       -0.47 ps           -0.28 ps           1.638, 1.629     2.37, 2.27
ss_cold      -0.62 ps           -0.40 ps           1.176, 1.174     2.11, 2.03
ff_cold      -0.66 ps           -0.42 ps           1.481, 1.480     1.99, 1.93
============ ================== ================== ================ ============

These are ``signoff sim`` of ``pdcp`` at code 1, commit cfd4f8d, schematic blocks. The lag stays within
2.4 ns, a pole of at least 66 MHz against the loop's bandwidth of about 10 MHz.

The 20 mismatch samples at tt (40 runs, ``signoff sim``, commit cfd4f8d) give -8.14 to
1.76 ps, mean -1.00 ps and sigma 2.52 ps, against -8.58 to 12.14 ps (mean 4.5 ps, sigma 5.9 ps) on the
old pump with the ramp deck. Each sample gives the same offset at both VCTL within 1.2 ps. Sample 3 is
the worst at -8.14 and -7.94 ps, and the next are sample 19 (-5.2 ps) and sample 11 (-3.8 ps). The
gain spreads from 1.44 to 1.68 uA/UI and the lag from 1.76 to 2.25 ns.

.. list-table:: pdcp offset with mismatch, tt, code 1, new pump, held deck (ps)
   :header-rows: 1

   * - Sample
     - VCTL 0.35 V
     - VCTL 0.85 V
   * - 1
     - 1.33
     - 1.49
   * - 2
     - -1.07
     - -0.90
   * - 3
     - -8.14
     - -7.94
   * - 4
     - -3.48
     - -3.41
   * - 5
     - 0.45
     - 0.43
   * - 6
     - -0.63
     - 0.54
   * - 7
     - -1.16
     - -1.00
   * - 8
     - 1.68
     - 1.69
   * - 9
     - 1.60
     - 1.75
   * - 10
     - -0.32
     - -0.17
   * - 11
     - -3.76
     - -3.73
   * - 12
     - -0.46
     - -0.28
   * - 13
     - 0.96
     - 1.15
   * - 14
     - 1.71
     - 1.76
   * - 15
     - -0.88
     - -0.69
   * - 16
     - -2.41
     - -2.22
   * - 17
     - -0.77
     - -1.58
   * - 18
     - -2.23
     - -2.05
   * - 19
     - -5.23
     - -5.19
   * - 20
     - 1.48
     - 1.65

The pump bench on the new pump (``signoff sim`` of ``pump``, commit 99bd734, schematic) gives a lasting
VCTL step of 0.003 mV at tt and 0.026 mV at ss_hot when EN rises (largest excursion 0.25 and 0.21 mV),
and I of 1.032 to 3.359 uA at tt and 1.075 to 3.449 uA at ss_hot over codes 0 to 7, as before.

The gain is now 1.00 to 1.04 of an ideal Hogge detector at every rate, against 1.11 to 1.27 before.
The old pump's slow emitter nodes let a wider pulse switch further, which raised the gain at 5.4 Gb/s
more than at the lower rates. The blocks bench, which runs each band at its own rate and code
(``signoff sim`` of ``blocks`` at commit cfd4f8d, schematic blocks with the extracted ring), gives:

.. list-table:: Detector and pump by band, blocks bench, VCTL at the top band's preset
   :header-rows: 1

   * - Corner
     - Rate (Gb/s), code
     - Offset (ps)
     - Gain over ideal Hogge
     - Lag (ns)
     - pdcp CPU (s)
   * - tt
     - 5.4, 1
     - -0.49
     - 1.019
     - 2.03
     - 101.5 (with the curve)
   * - tt
     - 2.7, 3
     - -0.16
     - 0.996
     - 2.38
     - 40.8
   * - tt
     - 1.62, 1
     - 0.81
     - 0.996
     - 1.78
     - 53.4
   * - ss_hot
     - 5.4, 1
     - -0.34
     - 1.000
     - 2.27
     - 101.2 (with the curve)
   * - ss_hot
     - 2.7, 3
     - 1.67
     - 1.035
     - 2.64
     - 60.4
   * - ss_hot
     - 1.62, 1
     - 4.52
     - 1.012
     - 1.94
     - 71.7

.. list-table:: Lane model on the blocks bench's parameters, same runs
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - Limit
   * - Jitter transfer at 5.4 / 2.7 / 1.62 Gb/s (MHz)
     - 9.16 / 8.60 / 4.05
     - 7.76 / 8.40 / 4.24
     - 7 to 13, 7 to 13, 3.78 to 7.02
   * - Jitter tolerance at 20 MHz, 5.4 / 2.7 / 1.62 Gb/s (UIpp)
     - 0.295 / 0.437 / 0.570
     - 0.275 / 0.447 / 0.564
     - at least 0.2
   * - Jitter tolerance at 100 MHz, 5.4 / 2.7 / 1.62 Gb/s (UIpp)
     - 0.354 / 0.527 / 0.554
     - 0.328 / 0.537 / 0.563
     - at least 0.2 (0.3 stretch at 5.4 Gb/s)
   * - Lock at each rate (us)
     - 43.67
     - 43.67
     - at most 60
   * - Model eye (UI) and sampling margin (mV)
     - 0.752, 233.1
     - 0.713, 208.4
     -
   * - Whole blocks run (CPU s)
     - 344
     - 693
     -

The lower bands take the curve of the 5.4 Gb/s run scaled to their own UI, with their own offset,
gain and lag. Every band runs at the top band's preset VCTL, which moves the offset by about 0.2 ps over
0.35 to 0.85 V. The same benches at commit 0353803, before SUM was started at its voltage at lock,
gave the same figures at tt within 0.02 MHz, and at ss_hot a gain of 0.962 at 5.4 Gb/s and a jitter
transfer of 7.49 MHz there.

At zero phase error the pump's net current is minus the offset times the gain:
about -13 to -15 nA at tt, -48 to -49 nA at ss_hot, -21 nA at ss_cold and -2 to -3 nA
at ff_cold, at code 4 and VCTL 0.35 and 0.85 V.

The held deck simulates 14.1 ns at 5.4 Gb/s, against 39.6 ns for the ramp of 20 ns each way. On the
same circuit (the pump of commit bdb3615, code 1, VCTL 0.35 V, schematic blocks) the two decks give the
figures below. The ramp deck's figures are those of the CI run on bdb3615, and the held deck's come
from ngspice runs of the held deck's ``signoff sim`` folders at commit 0353803 with the old pump's
netlist, on the shared machine with a load of about seven. The ramp deck took 131 CPU s at tt on the
same machine and load.

.. list-table:: Held deck against the ramp deck, old pump, code 1
   :header-rows: 1

   * - Corner, VCTL
     - Ramp deck: offset (ps), gain (uA/UI), lag (ns)
     - Held deck: offset (ps), gain (uA/UI), lag (ns)
     - Held deck CPU (s)
   * - tt, 0.35 V
     - 3.60, 1.888, 2.28
     - 1.62, 1.866, 2.29
     - 50.2
   * - tt, 0.85 V
     - 3.61, 1.886, 2.19
     - 1.76, 1.869, 2.21
     -
   * - ss_hot, 0.35 V
     - 6.62, 1.994, 2.63
     - 4.28, 1.896, 2.76
     - 57.5

The gain agrees within 1.2% and the lag within 1% at tt. The offset does not agree within 0.3 ps, and
it should not: the held clock at one phase for 12 to 18 ns (tt, same circuit) put the zero at 1.64 to
1.73 ps with a slope of 1.78 to 1.87 uA/UI, so the ramp deck read the offset about 1.9 ps late, from
the pump's lag that depends on the phase (see the bench above). At ss_hot the held deck's gain is 4.9%
below the ramp deck's and its lag 5% above, because the first hold ends while the current still
wanders (see below). On the new pump the held deck took 50.6 CPU s at tt and 47.6 s at ss_hot on the
same machine (commit 0353803), 45.4 s at tt at commit cfd4f8d with a lighter load, and in the blocks bench 41 to 78 CPU s at 2.7 and 1.62 Gb/s and 101 to 131 s at 5.4 Gb/s
with the curve.

Two lengths of the holds at ss_hot and code 1 (new pump, VCTL 0.35 V, the holds 4 ns longer each for
the second) gave:

.. list-table:: Hold length, pdcp bench, ss_hot, code 1, new pump
   :header-rows: 1

   * - Holds (ns)
     - Offset (ps)
     - Gain (uA/UI)
     - Lag (ns)
     - CPU (s)
     - Deck
   * - 7.5 and 6.6
     - -0.08
     - 1.571
     - 2.48
     - 47.6
     - 0353803
   * - 11.5 and 10.6
     - 0.29
     - 1.776
     - 2.41
     - 79.6
     - 0353803
   * - 7.5 and 6.6
     - -0.47
     - 1.638
     - 2.37
     -
     - cfd4f8d
   * - 11.5 and 10.6
     - 0.30
     - 1.776
     - 2.41
     - 71.1
     - cfd4f8d

With the deck in use (cfd4f8d) the two lengths are 0.77 ps and 8% of gain apart, so they do not
agree within 0.5 ps and 3%. The longer holds give the same figures with and without the start of SUM
at its voltage at lock. At ss_hot the first hold's current rises
from 175 to 262 nA over its first 12 ns and falls back to 239 nA by 20 ns (a run holding the first
phase for 20 ns), while the clock's edge split falls from -4.5 to -1.1 ps. The kit's npn13G2 has a
thermal time constant of about 5 ns (rth 11.3 kK/W, cth 0.43 pF at Nx=1), and every HBT starts from
the operating point's static heating, so the clock path and the detector settle thermally over some
tens of nanoseconds. The first hold's current stays within 1 nA from 5.4 to 10 ns at tt (old pump)
and from 7.5 to 20 ns at ff_cold (new pump).

The rest of this part is about the ramp deck. A pdcp run is set by its largest time step. Nearly every accepted step sits at
that limit, apart from the cuts at the data source's breakpoints, and about four
fifths of the CPU time goes into loading the devices, so the time follows the
simulated length over the step. The table gives the options tried at tt and
VCTL 0.35 V. CPU time on the shared machine moved by up to a third with its
load, so compare the timepoints and Newton iterations, or the runs marked as
paired, which ran side by side.

.. list-table:: pdcp run time, tt, VCTL 0.35 V
   :header-rows: 1

   * - Deck
     - Timepoints
     - Iterations
     - CPU (s)
     - Offset (ps)
     - Gain (uA/UI)
   * - 15 ns ramp each way, stop 31.5 ns, 5 ps step, every vector saved
     - 7007
     - 25023
     - 50.9 alone, 69.7 and 67.3 paired
     - 0.39
     - 6.00
   * - the same with a 2 ps step
     - 16433
     - 51851
     - 103.5
     - 0.34
     - 6.00
   * - the first deck with five vectors saved
     - 7007
     - 25023
     - 38.7
     - 0.39
     - 6.00
   * - the same with reltol 3e-3
     - 7007
     - 24314
     - 39.2
     - 0.39
     - 6.00
   * - 12 ns ramp each way, stop 24.5 ns, 5 ps step, five vectors saved
     - 5452
     - 19488
     - 40.1
     - -4.16
     - 4.05
   * - stop 29.6 ns, 6 ps step, five vectors saved
     - 5580
     - 21009
     - 48.1 alone, 56.0 paired with 69.7
     - 0.46
     - 5.99
   * - the same with reltol 3e-3
     - 5580
     - 20217
     - 55.6
     - 0.46
     - 5.99
   * - the same with abstol 1e-10 and vntol 1e-5
     - 5580
     - 20201
     - 55.7
     - 0.45
     - 5.99
   * - 7 ps step
     - aborted at 3 ns
     -
     -
     -
     -
   * - stop 29.6 ns, 5 ps step, five vectors saved (used)
     - 6585
     - 23556
     - 60.9 paired with 67.3
     - 0.39
     - 6.00

The table above was taken with the 15 ns ramp at code 7. The bench now ramps
for 20 ns at code 4 and stops at 39.6 ns, once the last window's clock edges are
in, so a run takes about a third more time steps. At tt and VCTL 0.35 V the
deck of commit 28e69a0 (15 ns ramp, rebuilt ring output) and the deck before it
(513 ohm sine) ran side by side with 6585 timepoints each and 23432 against
23450 Newton iterations, in 85 and 86 CPU s on the loaded machine. With the
20 ns ramp a whole ``signoff sim`` run took 108 CPU s at tt and 145 CPU s at
ff_cold on the same load, which is about 64 CPU s at tt on a quiet machine if
it scales as the 15 ns deck did (50.9 s alone). The text below is about the
15 ns deck. It saves only the data, clock and VCTL vectors, which left every
figure exactly as before at every corner. A shorter
ramp cannot be used, because the pump's lag of about 1.2 uA at a current slope
of 0.4 uA/ns points to a time constant near 3 ns, and the 12 ns ramp left the
pairs far from settled (the curve dips on the early side and the zero moves by
4.6 ps). A ramp across the central part only would put the turning point on the
curve's slope, where the lag reverses in full, instead of on the flat end where
it is small. The 6 ps step cuts 16% of the iterations and moves the offsets
by at most 0.11 ps and the gain by at most 2% (ff_cold at 0.85 V), but it
aborted mismatch sample 1. Looser tolerances save only 4% of the iterations.
One run therefore still takes about nine tenths of its former CPU time (6% fewer
iterations). The start from nodesets (see the design notes) cuts the operating
point from about 3.5 s to below 1 s. On the shared machine a run takes 34 to 49
CPU seconds at tt and 46 to 59 at ff_cold, depending on the load (40 mismatch
runs and the two nominal ones took 1582 s), so a run is still above 30 CPU
seconds. The 6 ps step still aborts mismatch sample 1 with that start.

.. list-table:: loop_filter
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - R (ohm)
     - 2490
     - 2776
   * - C1 (pF)
     - 32.0
     - 35.2
   * - C2 (pF)
     - 1.59
     - 1.75
   * - Zero (MHz)
     - 2.00
     - 1.63
   * - Pole (MHz)
     - 42.1
     - 34.3
   * - Reset to 10 mV from the precharge (us)
     - 1.44 (from 0.87 V)
     - 2.40 (from 0.79 V)
   * - Leakage at VCTL = 0.85 V, RST low (pA)
     - 0.01
     - 1.44

.. list-table:: pfd with cp_pfd as its load, tt
   :header-rows: 1

   * - DIVCLK delay (ps)
     - UP width (ps)
     - DN width (ps)
     - UP - DN (ps)
   * - -1000
     - 581.9
     - 1582.2
     - -1000.4
   * - -100
     - 583.6
     - 683.8
     - -100.2
   * - -20
     - 594.9
     - 614.8
     - -19.9
   * - -5
     - 600.9
     - 605.5
     - -4.5
   * - 0
     - 603.4
     - 602.9
     - 0.5
   * - 5
     - 606.1
     - 600.6
     - 5.5
   * - 20
     - 615.6
     - 595.2
     - 20.3
   * - 100
     - 686.3
     - 586.9
     - 99.4
   * - 1000
     - 1590.0
     - 589.1
     - 1000.8

UP - DN follows the delay within 0.6 ps down to 5 ps, so the detector shows no
dead zone at that step. Both pulses are at least 0.58 ns wide at tt and 0.83 ns
at ss_hot, and each reaches VDD. With EN low, UP and DN stay below 6 mV. The
linearity at ss_hot matches tt within 0.6 ps over the same delays.

.. list-table:: cp_pfd, VCTL held
   :header-rows: 1

   * - Corner
     - VCTL (V)
     - Up (uA)
     - Down (uA)
     - EN low (nA)
   * - tt
     - 0.35
     - 97.6
     - 95.4
     - 0.18
   * - tt
     - 0.6
     - 97.2
     - 100.7
     - 0.09
   * - tt
     - 0.85
     - 94.7
     - 101.6
     - 0.02
   * - ss_hot
     - 0.35
     - 93.1
     - 93.8
     - 0.83
   * - ss_hot
     - 0.6
     - 92.7
     - 98.0
     - 0.51
   * - ss_hot
     - 0.85
     - 88.0
     - 98.7
     - 0.23

.. list-table:: Power at tt, 5.4 Gb/s, IBIAS excluded
   :header-rows: 1

   * - Block
     - VCC
     - VDD
     - Total
   * - cp_pfd, idle
     - 0
     - 99 uA
     - 0.12 mW
   * - pfd and cp_pfd, 135 MHz, zero phase error
     - 0
     - 158 uA
     - 0.19 mW
   * - loop_filter
     - 0
     - 0
     - 0

Each block also sinks the 100 uA that ``bias_gen`` pushes into its IBIAS.

Offset at the lower rates
~~~~~~~~~~~~~~~~~~~~~~~~~

The logic also runs code 1 at 1.62 Gb/s and code 3 at 2.7 Gb/s. With the kit's
mismatch models at tt (seeds 1 to 20, both VCTL ends, ``signoff sim`` of ``pdcp``
on commit 320be81, schematic blocks) the offset misses the specification's 10 ps
at both lower rates:

.. list-table:: pdcp offset with mismatch, tt, 40 runs a rate
   :header-rows: 1

   * - Rate (Gb/s), code
     - Offset (ps)
     - Sigma (ps)
     - Samples outside 10 ps
   * - 5.4, 1
     - -8.14 to +1.76
     - 2.55
     - none
   * - 2.7, 3
     - -11.97 to +3.64
     - 3.65
     - 3
   * - 1.62, 1
     - -21.74 to +8.95
     - 7.02
     - 3 and 11

Without mismatch the corners give -0.66 to -0.28 ps at 5.4 Gb/s and -0.38 to
+4.63 ps at 1.62 Gb/s (ss_hot the largest), on the same commit.

The cause is the up mirror's ratio error. XMOU1 and XMOU2 against the 32
collector devices leave a net current at lock in proportion to I, so the offset
grows with the UI. Operating points of the same seeds with X and Y held low
give a net current of 1.36% of I sigma (up to +3.81% in sample 3), and the
offsets follow it at 4.65, 2.34 and 1.39 ps per percent at 1.62, 2.7 and
5.4 Gb/s (0.75, 0.63 and 0.75 UI per unit, correlation 0.88, 0.85 and 0.72).
With the pump's own mismatch switched off, the other blocks leave 3.5 ps sigma
at 1.62 Gb/s. Twenty samples within 10 ps there would need the ratio error near
0.45% if the pump's other mismatch added nothing, but with the ratio error at
0.6% the third attempt below still spread 5.7 ps sigma, more than those two
parts give (about 4.5 ps).

The first attempt scaled the collector mirror in the drawn unit's shape, and no
such sizing gets there at a lag the loop can carry. On the pump alone (tt, code
1, 40 samples, the lag read as the group delay of the up current at 16I, which
gives the drawn pump 1.96 ns against the bench's 2.0 to 2.1 ns), the square of
the ratio error in percent times the lag in nanoseconds stayed between 7 and 10:

.. list-table:: Collector mirror sizings, pump alone, tt, code 1
   :header-rows: 1

   * - SUM devices and up source
     - Ratio error sigma (%)
     - Lag (ns)
   * - As drawn, 0.6 um x 1.85 um
     - 1.89
     - 1.96
   * - Twice the devices
     - 1.50
     - 2.64
   * - Width 4x
     - 1.53
     - 3.89
   * - Width and length 2x
     - 1.01
     - 6.93
   * - Width and length 3x
     - 0.74
     - 15.3
   * - Width and length 4x
     - 0.62
     - 27.2

So 0.45% costs 35 to 50 ns of lag. The model's jitter transfer at tt stays in
its windows up to about 20 ns of pump lag and leaves them at 35 ns (6.98 MHz
at 2.7 Gb/s, 10 dB of peaking), and the held deck's three windows follow a lag
of at most about 2.2 ns. Up sources built as series strings of the unit (2, 3
and 4 deep) gave 1.10, 0.94 and 0.72% at 3.8, 6.8 and 11.0 ns, with the
nominal ratio moving by up to 3.9% between corners. A capacitor from the dummy
load's node to VCTL carries the fast part of the up current with no DC, and
40 fF took the drawn mirror's lag from 1.96 to 0.31 ns, but its share is a MIM
capacitance against MOS gate capacitance, so part of each step is left to
settle with the slow mirror's own lag, longer than the deck's holds.

The second and third attempts changed the up source and ran the ``pdcp`` bench
at 1.62 Gb/s, code 1 and tt on the kit's mismatch samples (seeds 1 to 20, both
VCTL ends, schematic blocks), each on an uncommitted copy of commit 2328b89 with
every hold 25 ns longer for the tt runs of the second and third rows and 12 ns
longer for the rest, because these up sources answer a phase step later. The
pump-alone figures are operating points with X and Y held low (``cp_hogge`` with
``bias_gen``, VCTL 0.35 V, 200 samples, 40 for the second row) and the time to
63% of the up current's step when X rises.

.. list-table:: Up sources at code 1, tt, schematic
   :header-rows: 1

   * - Up source
     - Ratio error sigma, pump alone (%)
     - To 63% (ns)
     - Offsets at 1.62 Gb/s, 40 runs (ps)
     - Corners at 1.62 Gb/s (ps)
   * - As drawn, two 0.6 um x 1.85 um
     - 1.58
     - 1.44
     - -21.7 to +8.9, sigma 7.02 (commit 320be81)
     - -0.38 to +4.63
   * - Sixteen times the devices in the same unit (review finding P1's sizing)
     - 1.15
     - 5.1
     - -37.9 to -21.5, nominal -28.2 and -27.4
     - not run
   * - Eight of 0.6 um x 7.7 um
     - 0.61
     - 5.9
     - -8.7 to +9.2, sigma 5.65
     - +11.4 at ss_hot, -10.4 at ff_cold
   * - Four of 0.6 um x 7.55 um and four strings of four 0.6 um x 1.85 um
     - 0.61
     - 6.5
     - -12.9 to +10.1, sigma 5.86, samples 3 and 5 outside
     - -8.4 to +5.2

Sixteen times the devices left the ratio 5.5% high and 4.4 to 4.7 ps of sigma
about its nominal. An up source with as much gate area as the thirty-two diodes,
in devices four times as long, cuts the static ratio error from 1.6% to 0.6%. A
long device carries about 4% more current than the length ratio gives, and that
excess moves between corners (against the drawn pump's ratio, -1.4% at ss_hot
and +1.6% at ff_cold), which took the corners past 10 ps. Strings of diode-sized
devices move the other way, and four of each kept the corners within 10 ps. With
either, the samples still spread 5.7 to 5.9 ps sigma against 7.0 ps, so most of
what is left is not the static ratio, and twenty samples within 10 ps stay a
matter of the draw. The long devices also draw their channel charge through the
cascode's source when SUM moves, so the bench's first moment of the lag rose
from about 2 ns to 12.7 to 15.3 ns at code 1 and tt (with the eight long devices
the model's jitter transfer at tt still held, 8.71, 10.48 and 5.24 MHz with 3.8,
2.9 and 4.8 dB of peaking). A PMOS follower driving the mirror's gates (100 and
300 uA, pump alone) went into relaxation oscillation, because it can raise the
gates only with its bias current. The pump stays as drawn, and the offset rows
at 1.62 and 2.7 Gb/s stay open (``signoff/pending``, attempt 3).

Design notes
------------

These are the problems met while the pump was designed, with their cause and
the fix.

- A thick-oxide PMOS diode of W/L = 4 um/4 um needed 1.5 V of Vsg at 10 uA,
  which would have put the collectors about 0.5 V below the bases. A short,
  wide thick-oxide device fits the headroom but matches half as well as thin
  oxide (4.5 against 2.2 mV um in the kit's mismatch model). The collector
  diodes are thin-oxide PMOS in an n-well at VCC, and a thick-oxide cascode
  takes the rest of the drop down to VCTL.
- With plain NMOS tails the tails sat at 0.89 V and the sink at VCTL. Channel
  length modulation made the reference current 5% larger than the sink, a net
  311 nA at lock (about 23 ps). Cascodes that hold the tails and the sink at
  the same drain voltage fixed it.
- The first tail cascodes were as wide as the sink's (128 um a unit). Their
  drain capacitance on the emitter nodes stored far more charge per edge than
  one pulse carries (about 2 fC), and it moved the lock point by 117 nA (about
  8 ps) against the static figure. Narrow tail cascodes (2 um a unit) brought
  the dynamic error down to 10 to 15 nA.
- A plain NMOS cascode on the sink still let the sink's drain move by 20 mV
  over VCTL 0.35 to 0.85 V, which changed the sink by 0.7%. Thin-oxide NMOS
  in weak inversion has little intrinsic gain here. Regulated cascodes with a
  one-transistor amplifier on the sink and on each tail hold every drain at the
  amplifier's Vgs, within 1 mV over the range.
- The sink cascode was first as wide as its replica, while the tail cascodes
  were narrow, so the regulating amplifiers' drains sat 0.3 V apart and their
  drain-induced barrier lowering put 1% between tail and sink at ss_hot. The
  sink cascode now has the tail cascodes' current density.
- A mismatch run of 20 samples at tt (static estimate from two operating
  points) gave 3.0 ps of offset sigma with 1:2 mirrors and 5 uA tail units, of
  which the up mirror made 2.5 ps. Running the tails at four times the pump
  current, with a 1:4 mirror and units of 1.5 times the area, cut the sigma to
  2.1 ps and kept the mirror pole at 61 MHz (tt).
- With every fix above, each corner still locked 1.0 to 1.9 ps late, because
  the steering pairs lose their base current (0.1 to 0.3%) and the pairs add
  about 12 nA of dynamic error at lock. The sink unit is 0.33% narrower than a
  tail unit, which brings every corner within 0.5 ps.
- At ss_cold an operating point of ``cp_hogge`` with ideal sources straight on
  the npn bases can fail to converge, both under gmin and source stepping. Drive
  the inputs through a source impedance (100 ohm in the benches), as
  ``pd_hogge``'s emitter followers do in the lane.
- The thin-oxide reset switch leaked 8 nA at 105 C with VCTL at 0.85 V, worth
  0.6 ps of phase offset. The switch is now thick oxide and leaks 1.4 pA.
- Enabling the pump in the lane moved VCTL by about -62 mV for several
  nanoseconds and left a -4 mV step, because the off state pulled the output
  cascode gates to the rails and the cascode bias took more than 25 ns to come
  back. Every bias and cascode now runs while EN is low, EN only steers the up
  current and the sink between VCTL and a parking node that a follower holds at
  VCTL, and the enable step is below 0.05 mV at every corner.
- With the code reference, the parking follower and the lane's ``bias_gen``,
  the pdcp deck's operating point failed at tt and in 9 of 20 mismatch samples
  (the HBT self-heating nodes of ``bias_gen`` went to NaN under gmin and source
  stepping). With ideal bias currents it converged. The deck now sets gmin to
  1e-10 and gives the pump's cascode, collector and follower nodes a
  ``.nodeset``, which converges at every corner. In the mismatch run 6 of 40
  runs still fail (5 at VCTL 0.85 V). A nodeset of every block node fixed two of
  them, a default gmin one more, and neither all. Starting VCTL at 0.6 V and
  taking it to its value within 0.5 ns left 3 of 20 failing at each VCTL, and
  the step disturbed the pump for longer than the ramp allows at ss_hot (gain
  1.8 instead of 4.6 uA/UI at 0.35 V), so it was dropped. The failures start in
  ``bias_gen``, whose HBT self-heating nodes go to NaN.
- The failing runs were sample 14 at VCTL 0.35 V and samples 2, 7, 10, 16 and
  20 at 0.85 V. The clock source is decided at t = 0 (CKP low), so the
  divider's master holds. Without mismatch, gmin stepping leaves that holding
  latch exactly balanced (CK2QP = CK2QN), which is its unstable equilibrium,
  and at ff_cold and 0.85 V it left every latch of the detector balanced too.
  With mismatch the symmetric solution no longer exists, and the stepping fails
  where it has to leave it. Nodesets on a few latches do not help, because the
  plain Newton attempt fails and gmin stepping drops them. The deck now gives
  a nodeset to every node, taken from the tt solution at 0.35 V with the
  divider decided: nodes above 1.3 V are written relative to VCC, and the
  pump's output nodes (PARK, the follower tail, the switch nodes and the sink
  cascode gate) as straight lines in VCTL fitted at 0.35 and 0.85 V. Plain
  Newton steps then converge every corner and all 40 mismatch runs in under
  a second, and every run starts from the same decided latch states. If a
  block's nodes are renamed, ngspice warns of a nodeset on a missing node, and
  the operating point falls back to gmin stepping, so the list is generated
  into ``benches/start/pdcp_nodesets.sp`` by ``make start-points``, which must
  be rerun after every change to a block of the deck.
- The first ramped runs at code 1 showed the two passes 1.4 uA apart at the
  same phase, and the mean of a pair was still about 5 ps off the static zero
  6 ns after the turning point. The pump's output pole was 4.5 ns at code 1,
  set by the collector diode's gate area at a Vov of about 0.3 V. The tails now
  run at eight times I with a 1:8 mirror of half-width devices, which keeps the
  mirror's mismatch and brings the pole to about 3 ns at code 1. The bench runs
  at code 7 (about 2 ns, from the square root of the current) so that a 31.5 ns
  ramp settles.
- Removing the lag with tau times the slope of each window's average gave a
  curve with about 0.2 uA of window-to-window scatter, because the slope of a
  seven-period average still carries the data pattern's ripple. The bench uses
  the mean of mirrored windows alone.
- The first mismatch run took the clock edge after each window's centre, rising
  or falling as it came. Near the zero crossing the pairs switched from one edge
  type to the other, and the clock's duty error put steps of up to 10 ps into
  the phase axis (samples 2 and 4 read -7.9 and -6.3 ps). The phase is now the
  mean of both edge types, interpolated to the window's centre, which gives
  -6.0 and -3.0 ps for the same samples.
- With the half-width mirror devices, 14 mismatch samples at tt and VCTL 0.35 V
  gave offsets from -7.6 to 4.6 ps (sigma 3.6 ps). In sample 11 (-7.6 ps) the up
  mirror alone was 1.8% strong against the collector diode, worth about -3 ps.
  The kit draws one width error of 4 nm for each instance whatever its
  multiplier, which is 0.67% of a 0.6 um device. The collector diode is now
  eight devices and the up source two, as they are laid out, so their width
  errors average across devices.
- Before the edge averaging, the offset moved with the largest time step: 0.27,
  0.26, 1.23, 0.31 and -0.21 ps at 2, 3, 4, 5 and 6 ps (tt, VCTL 0.6 V). With
  the edge averaging, 2, 5 and 6 ps give 0.34, 0.39 and 0.46 ps at tt and VCTL
  0.35 V. The bench uses 5 ps, because 6 ps aborted mismatch sample 1 at 12.9 ns
  (time step too small in a ``pd_hogge`` latch HBT) and 7 ps aborted at 3 ns
  without mismatch (in ``bias_gen``).
- The pdcp bench ran the pump at code 7, because its output lagged the detector
  by 5 to 7 ns at code 4 (ss_hot), which the 15 ns ramp could not cancel. Code 4
  read 0.548 of an ideal detector's gain against 0.674 at code 7, and 4.56 ps of
  offset against 2.25 ps. The lag was the gate area on SUM, charged by a summed
  current of about 8I, with 3.7 um long devices. Halving the length of the
  collector diode, the up source, the dummy load and the cascode bias diode
  brought it to 1.5 to 2.1 ns at codes 3 and 4, and the bench now runs the
  lowest code that the logic uses. The threshold part of the up mirror's
  mismatch rises by up to two times, while the width part, which is as large,
  stays.
- The pdcp bench drove ``clk_buf`` from a 125 mV sine behind 513 ohm at every
  corner, the top band's load and amplitude at tt before the ring was drawn. The
  drawn band-2 loads are 436 ohm, and the extracted ring's amplitude spreads from
  0.089 to 0.113 VCC over the corners. The source is now the extracted ring's
  waveform behind the drawn load and its switch (see Results).
- With the shorter collector mirror the pump bench's first operating point at
  ss_hot went to NaN in ``bias_gen``'s self-heating nodes under gmin and source
  stepping. The deck now sets gmin to 1e-10, as the pdcp deck does, which
  converges at every corner.
- At 15 ns the ramp's gain fit reached to 5.25 ns (2.6 lags) from the turning
  point. Where the lag had not yet reversed in full, the pair's mean sat above
  the static curve on the near side, which flattened the fit. The gain read
  3.20 uA/UI at ss_hot against 3.38 at 20 and 30 ns. The ramp is now 20 ns.
- The offset still moves with the ramp's length and start by up to 1.2 ps at
  ss_hot and code 4 (3.01, 2.64 and 1.84 ps at 15, 20 and 30 ns, and 2.99 and
  2.03 ps at 20 and 30 ns after a 10 ns hold, ``settle``), while the gain holds
  within 2.6% from 20 ns on. The clock's edge split falls from 1.26 to 0.28 ps
  over the same runs, as the clock path settles from its operating point. The
  kit's self-heating (about 5 ns for each npn13G2) fits the edge split, but the
  hold moved the offset the other way, so the cause is not found yet.
- At code 1 the mismatch samples spread from -8.6 to 12.1 ps, three of them
  above the 10 ps limit. The spread was blamed on the up mirror's threshold
  mismatch, which the halved mirror length doubled, but that error had a sigma
  of only 2.0 ps at code 1. Most of it came from ``pd_hogge``'s mismatch, which
  left the duty of X and Y as it was and changed the shape of their edges. The
  steering pairs' slow emitter nodes (a 22 uA error tail at code 1) turned the
  uneven edges into a charge at each pulse that does not scale with I. The
  tails now run at 32 and 16 units with a 1:16 up mirror, Nx=1 steering pairs
  and narrower tail cascodes (see Results).
- The ramp deck's paired windows cancelled the pump's lag to first order only.
  The lag falls as the summed current rises with the phase, and the term of
  second order has one sign on both passes, which read the offset about 1.9 ps
  late at tt and code 1 and made it move with the ramp's length. The bench now
  reads the settled current at two held phases, which also cut a run from 131
  to about 50 CPU s.
- The first version of the held deck extrapolated every hold from the ratio of
  its last three windows. At ss_hot the first hold still drifts by some 10 nA
  a nanosecond as the HBTs heat up (ratio 0.79), and the extrapolation added
  40 nA, which put the offset 1.45 ps early against holds 4 ns longer. At
  ff_cold a ratio of 0.95 stopped the run. Ratios above 0.55, far slower than
  the pump's own settling (0.29 to 0.39), now leave the last window as it is,
  which puts the offset at ss_hot 0.37 ps early and the gain 13% low against
  the longer holds (the extrapolated gain happened to agree within 0.2%).
- In the first mismatch run of the held deck, samples 15 to 18 and 20 read
  their offset 4 to 6 ps lower at VCTL 0.35 V than at 0.85 V, with gains up to
  2.30 uA/UI. In sample 15 the operating point came up with the detector's Q0
  latch against Q1, so Y was high and SUM sat 0.25 V below VCC with no
  current. The net current stayed at -I for 3 ns and settled only after 10 ns,
  beyond the first hold. The deck now starts SUM at VCC - 0.55 V with an
  ``.ic``, and sample 15 then reads -0.88 ps and 1.564 uA/UI, against -0.88 ps
  and 1.573 uA/UI with a first hold of 20 ns. Holding the detector's X and Y
  outputs low at the operating point instead read 4.66 ps.
- At 1.62 Gb/s the first hold's phase put the ring source at its crossing at
  t = 0. The clock path's latches came up undecided, the operating point of
  mismatch sample 14 at VCTL 0.35 V failed, and the other runs carried the
  clock path's slow start into the offset (tt at VCTL 0.35 V and sample 4 at
  VCTL 0.85 V read +0.52 and -8.35 ps, against +0.09 and -5.64 ps with both
  holds 30 ns longer). THETA now starts at the 5.4 Gb/s run's first phase, where
  the start points were taken. The same two runs read +0.80 and -5.13 ps, against
  +0.08 and -5.71 ps with the longer holds, every sample runs, and the 5.4 Gb/s
  runs are unchanged.

Open items
----------

- At ss_hot the first hold ends while the detector and the clock path still
  heat up from the operating point, so holds 4 ns longer move the offset by
  0.77 ps and the gain by 8%, and two lengths do not agree within 0.5 ps and
  3% there. At 1.62 Gb/s and tt, holds 30 ns longer move the offset by
  -0.72 ps (no mismatch, VCTL 0.35 V) and -0.58 ps (sample 4, VCTL 0.85 V).
  Starting the HBTs' thermal nodes at their switching mean, or holding longer
  at about 5 CPU s for each nanosecond, would remove it.
- The lower bands take the 5.4 Gb/s curve scaled to their UI, and every band
  runs at the top band's preset VCTL.
- The steering pairs' base-collector forward bias was taken from operating
  points of the pump alone (at most 0.27 V, code 7 and ss_hot), not while
  switching in the lane.
- The PFD's outputs overshoot VDD by about 80 mV for some tens of picoseconds
  when both flops are cleared, because two inputs of the output NAND rise
  together.
