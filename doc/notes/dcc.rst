Duty-cycle corrector
====================

The half-rate detector samples on both clock edges, so a duty error at the detector shifts every other
sample. The kit draws the HBT mismatch as one area factor a device, and the offsets of the eight ring
pairs, the first ``clk_buf`` pair and the rppd loads spread the clock's duty by about 1.5 points. The
corrector ``dcc`` senses the duty at the ``clk_buf`` output and draws a differential correction current
from ``clk_buf``'s first stage until the sensed duty is 50%. The scheme follows the duty corrector of
*A 1.62/2.7/5.4 Gbps Clock and Data Recovery Circuit for DisplayPort 1.2 with a single VCO* (section III.3,
Phase Detector), which stretches the high or the low time of the clock by feeding each line to the other.

Design
------

A pair of npn13G2 (two devices a side, which lowers their offset by a factor of 1.4) senses CKP and CKN directly. Its tail
of 20 uA goes to VCC while CKP is above CKN and is drawn from the integrating node INT while CKN is
above CKP. A PMOS source returns half the tail into INT. The pair is meant to switch fully on the
clock's swing (250 mV a side), so that the mean current into INT is the tail times the duty error, about
0.2 uA a point, and its own offset only moves the crossing at which it switches. The mismatch samples
below show that it does so only in part. INT integrates that current on 1.84 pF
of cap_cmim. Its level steers an hv NMOS pair against a reference 0.33 V below VCC, and the pair's tail
of 100 uA is drawn from ``clk_buf``'s first-stage outputs through CORP and CORN. A higher INT draws more
from CORP, which lowers CKP's high time.

The corrector has no slow node other than INT, so its loop is a single integrator and can't oscillate.
The duty moves by about 85 points a volt of INT, and INT's slope is about 1.1e5 V/s a point, so the loop's
time constant is about 0.1 us (a unity gain near 1.5 MHz). That lies below the phase loop's 7 to 13 MHz,
and the corrector re-settles within the acquisition windows after a band change. It does not disturb
the phase loop, because an offset at ``clk_buf``'s first stage moves the two clock edges by equal and
opposite amounts.

Emitter degeneration in ``clk_buf``
-----------------------------------

Without degeneration the first pair needs 22 uA a point of duty, so 5.4 points (a held 30 mV) need about
120 uA on one side. With the 575 ohm loads that adds 70 mV to the first pair's forward base-collector
voltage, which already reaches 0.23 V, and the 0.3 V limit is passed. About 330 ohm of rppd in each
emitter of the first pair halves its transconductance, so a point costs about 12 uA. The swing at the
first stage's outputs falls from 0.25 to 0.22 V and the next two stages restore it. The degeneration also
lowers the pair's forward base-collector voltage with no correction, from 0.23 to 0.21 V.

Sizes
-----

========================= ===================================================== ========================================
Device                    Size                                                  Reason
========================= ===================================================== ========================================
XMD, XMTS, XMNP, XMNR     hv NMOS 20 um / 20 um (XMD m=5)                       20 uA units from ib15, strong inversion
XMTC                      hv NMOS 20 um / 20 um, m=5                            100 uA steering tail
XMPD, XMPS                hv PMOS 160 um / 10 um, ng=8 (XMPD m=2)               10 uA source into INT, low saturation
                                                                                voltage so INT can rise to VCC - 0.25 V
XQS1A/B, XQS2A/B          npn13G2 Nx=1, two a side                              sense pair, about 10 fF on CKP and CKN
XCI                       cap_cmim 35 um x 35 um (1.84 pF)                      integrator
XRR                       rppd 0.5 um x 32 um (about 16.5 kOhm)                 reference 0.33 V below VCC
XMC1, XMC2                hv NMOS 80 um / 1 um, ng=8, m=2                       steering pair, near weak inversion
clk_buf XRE1P, XRE1N      rppd 1 um x 1 um (about 330 ohm)                      first pair's degeneration
clk_buf XRCP, XRCN        rppd 2 um x 0.5 um                                    joins CORP and CORN to the first stage
========================= ===================================================== ========================================

The settled duty depends on the ratio of the PMOS source to half the sense tail, so the mirrors are large.
From the kit's mismatch cards each NMOS ratio is good to about 0.15% a sigma and the PMOS pair, near weak
inversion, to about 0.3%, which gives about 0.25 point of duty. A sense HBT offset of 2.5 mV moves the
crossing by about 0.3 ps, 0.15 point, if the pair switches sharply.

INT's window runs from about VCC - 0.45 V, where the sense pair's CKN side nears saturation, to VCC - 0.2 V,
where the PMOS source leaves saturation. The steering pair covers about 7 points either way inside it.

Ports
-----

========= =========================================================================
Port      Use
========= =========================================================================
CKP, CKN  clock at the ``clk_buf`` output, sensed
CORP      correction current drawn from ``clk_buf``'s CORP (first stage, P side)
CORN      correction current drawn from ``clk_buf``'s CORN
INT       integrating node, preset by ``.ic`` in every bench
IBIAS     100 uA from ``bias_gen``'s IB15 into an hv NMOS diode
VCC, VSS  supplies (the block uses no VDD)
========= =========================================================================

The port orders are::

    dcc CKP CKN CORP CORN INT IBIAS VCC VSS
    clk_buf CKINP CKINN CKOUTP CKOUTN CORP CORN IBIAS VCC VSS

and the lane and the ring benches instantiate ``Xdcc ckp ckn corp corn dccint ib15 vcc 0 dcc``. Benches
without the corrector (``pdcp``, ``divpfd``, ``des_front``, ``ring_alone``) leave CORP and CORN open.

Preset
------

No transient of a whole clock path can show the corrector settled, because its loop takes about
0.5 us from a rail. Every bench therefore presets INT with ``.ic`` below VCC (the parameter ``dint``),
as the lane presets VCTL, and finds the level by a secant on INT's slope over whole clock periods:

#. a run at the reference (VCC - 0.33 V),
#. a run one step away, the step being the slope over a typical gain of 5.5e6 V/s a volt,
#. secant steps until the slope would still move the duty by less than 0.05 point, at most six runs.

The duty of the last run is the figure, and the decks print what the last slope would still do as
``dcc_residual_pct``. The slope is resolved to about 0.02 point a run, because ngspice solves node
voltages to 1 uV. The ring bench runs this search in its top-band duty run, ``benches/ring_curve.sp``
in its own, and the lane's preset search moves the level by the same secant alongside VCTL and the
transmitter delay, and stops only when the level leaves less than 0.1 point.

Testbench
---------

``benches/dcc.sp`` drives ``clk_buf`` from a stand-in for the extracted ring in the top band near its
preset at tt: a 2.7 GHz sine of 127 mV a side around VCC - 0.15 V on each side, behind 500 ohm (the
band's load and switch). Its 20 to 80% edge of 76 ps matches the ring's. A held offset of +30 mV and of
-30 mV splits the two sides' means. ``bias_gen`` feeds ``clk_buf`` (IB6) and ``dcc`` (IB15), and
``clk_buf`` carries the lane's clock loads (``pd_hogge``, ``div_cml2``, the demultiplexers and the clock
crossing), as in the ring bench. For each sign the deck runs a secant like the one above (the slope over
four periods, at most four runs) at a 4 ps step and a reltol of 1e-4, and prints:

========================= ============================================================================
Figure                    Definition
========================= ============================================================================
dcc_error_pos_pct         duty at the clk_buf output minus 50, +30 mV held, corrector at its level
dcc_error_neg_pct         the same with -30 mV
dcc_preset_pos_pct        duty change that the last run's slope still asks for (also _neg)
dcc_int_from_vcc_pos_v    the corrector's level found, against VCC (also _neg)
dcc_power_mw              VCC times the corrector's supply, bias and correction currents, worst sign
clk_buf_vbc_max_v         largest base minus collector voltage of clk_buf's first pair, both signs
========================= ============================================================================

Rows ``dcc_residual_pos`` and ``dcc_residual_neg`` (within 0.5 point), ``dcc_power`` (at most 0.8 mW) and
``clk_buf_vbc`` (at most 0.3 V) hold these at every corner.

Results
-------

The figures below are from the dcc bench (``signoff sim signoff/bierate.toml dcc --corner CORNER`` on
commit 9baa344). The corrector has no layout, so they are schematic figures.

========= =========== =========== =========== ============ ===================
Corner    Error +30   Error -30   Power       Forward Vbc  Level +30 / -30
          (point)     (point)     (mW)        (V)          (V below VCC)
========= =========== =========== =========== ============ ===================
tt        0.00        -0.26       0.652       0.217        0.263 / 0.388
ss_cold   0.00        -0.30       0.570       0.214        0.271 / 0.382
ss_hot    0.02        -0.33       0.556       0.207        0.259 / 0.391
ff_cold   0.04        -0.34       0.765       0.227        0.265 / 0.384
========= =========== =========== =========== ============ ===================

Every preset left less than 0.025 point. The settled duty is lower by about 0.3 point with the offset of
-30 mV than with +30 mV, so the sense reads the clock a little differently as the correction moves the
clock's edges. The forward base-collector voltage of the first pair stays near 0.21 V at both offsets. A
full steer moves at most 50 uA more onto one side, which adds at most 29 mV on the 575 ohm loads, so it
stays below 0.26 V. At tt the power is 0.15 mW of the corrector's own VCC current (60 uA), 0.25 mW of
its bias from IB15 and 0.25 mW of correction current, each taken at VCC.

Run time
--------

Each of the deck's runs solves a new operating point and then 3.4 ns of transient. The first secant step
is the slope over a typical gain of 8.6e6 V/s a volt (7.7e6 to 1.04e7 over the corners) rather than 50
mV, and the step is 4 ps instead of 2 ps, because the clock's edges take about 25 ps. The first step
saves two runs at tt and one at ss_cold and costs two at ff_cold, where the gain is highest, so over the
four corners it takes 28 runs against 29, and the saving comes from the step. At tt a 4 ps step gave the
duty of the 2 ps run within 0.002 point from the same levels. The runs below are ``signoff sim
signoff/bierate.toml dcc --corner CORNER`` on commit d368127 and the CI run on commit bdb3615, all
schematic figures. CPU times are from a loaded machine, where the old deck took 471 CPU s at tt against
2.8 to 4.9 CPU minutes a corner in the quiet CI run.

.. list-table:: Corrector bench, old and new deck
   :header-rows: 1

   * - Corner
     - Runs, old and new
     - Error +30 (point), old and new
     - Error -30 (point), old and new
     - Power (mW), old and new
     - Forward Vbc (V), old and new
     - CPU of the new run (s)
   * - tt
     - 8, 6
     - 0.000, 0.001
     - -0.257, -0.249
     - 0.6516, 0.6516
     - 0.2166, 0.2165
     - 219
   * - ss_hot
     - 8, 8
     - 0.020, 0.006
     - -0.330, -0.330
     - 0.5560, 0.5561
     - 0.2065, 0.2064
     - 226
   * - ss_cold
     - 7, 6
     - 0.004, 0.033
     - -0.304, -0.303
     - 0.5700, 0.5701
     - 0.2135, 0.2135
     - 130
   * - ff_cold
     - 6, 8
     - 0.044, 0.038
     - -0.342, -0.322
     - 0.7649, 0.7649
     - 0.2267, 0.2267
     - 228

Every error moved by less than 0.03 point, the power by less than 0.02% and the forward voltage by less
than 0.1 mV. The error moves with where the secant stops inside its last 0.3 mV of level, about 0.08 point
a millivolt. The cost is now about half of the old deck's on the same machine. About half of each run is
the operating point (18 CPU s at tt), which falls back to dynamic and then true gmin stepping because the
deck has no nodesets and its latches sit balanced. With nodesets on the deck's 264 named nodes the same
operating point takes 129 iterations and 1.3 s instead of 2361 iterations and 18.8 s.

The deck now includes a start generated by ``benches/start_points.py dcc`` (``benches/start/dcc_nodesets.sp``),
one block a corner with a case for each held offset. At ss_hot the block is empty. There every operating
point goes through gmin stepping from any start, and a trial with the moved tt nodesets and bias_gen's VB1
held took 470 CPU s against 189 s from no start, because its dynamic gmin stepping failed and true gmin
stepping took over. The runs below are ``signoff sim signoff/bierate.toml dcc --corner CORNER`` on commit
5cc5eee, on a machine loaded with other simulations, against the same command on commit e1a87bd at tt and
ss_hot and the CI run on commit 318cf0c at the cold corners. All figures are schematic.

.. list-table:: Corrector bench with the generated start
   :header-rows: 1

   * - Corner
     - Error +30 (point), old and new
     - Error -30 (point), old and new
     - Power (mW), old and new
     - CPU (s), old and new
   * - tt
     - 0.001, 0.002
     - -0.249, -0.249
     - 0.6516, 0.6516
     - 228, 117
   * - ss_hot
     - 0.006, 0.006
     - -0.330, -0.330
     - 0.5561, 0.5561
     - 189, 222 (no start, load only)
   * - ss_cold
     - 0.033, 0.026
     - -0.303, -0.302
     - 0.570, 0.570
     - no paired old run, 122
   * - ff_cold
     - 0.038, 0.032
     - -0.322, -0.320
     - 0.765, 0.765
     - no paired old run, 171

The four old runs of the CI run on commit 318cf0c took 14.0 minutes together. The errors moved by less than 0.01 point, inside the secant's own stop of 0.05 point, and the operating
points at tt and the cold corners now converge by plain Newton steps. Run ``make start-points`` again after
any change to the circuits of this deck.

Mismatch
--------

The row ``clock_duty_mismatch`` reads the bench ``duty`` (``benches/duty.sp``): the ring bench's clock
path with the corrector, the top band's two ends, and the run near its preset in which the corrector's
level is searched and the duty taken. The ten samples below were taken in the ring bench's top-band
duty run, which is the same deck section, before the row moved to its own bench.

In the ring bench at tt with mismatch (``signoff sim signoff/bierate.toml ring --corner tt --samples 10``
on commit 3697ab0, extracted ring), the ten samples give:

====== ====== ====== ====== ====== ====== ====== ====== ====== ======
1      2      3      4      5      6      7      8      9      10
====== ====== ====== ====== ====== ====== ====== ====== ====== ======
49.91  50.08  49.68  48.84  49.69  51.23  50.15  48.77  49.70  50.77
====== ====== ====== ====== ====== ====== ====== ====== ====== ======

in %, with the corrector's residual within 0.03 point in each. The mean is 49.88% and the sigma 0.76
point, against 49.37% and 1.52 points without the corrector (CI run on commit dc6b694), and sample 6 moved
from 46.19% to 51.23%. The ring's and ``clk_buf``'s offsets are now taken out, and the corrector's own
mismatch sets the spread, about three times the 0.25 point estimated from the mirrors' kit mismatch.
The likely larger part is the sense pair: at 10 uA a device it does not switch sharply at 2.7 GHz, so its offset acts partly on
the clock's mean rather than on its crossing. A larger sense current or a limiting stage ahead of the
sense pair would lower it, at some power.

Lane
----

The lane at tt (``signoff sim signoff/bierate.toml lane --corner tt`` on commit 1149463, extracted ring)
found the corrector's level at VCC - 0.3434 V in five preset runs, together with VCTL and the transmitter delay, with 0.001 point left. The lane's figures:
0 errors in 127 bits, eye width 0.732 UI, eye height 489 mV, duty 50.89%, energy 14.93 pJ/bit (14.8
before the corrector), 1218 CPU s for the preset and lane runs. The duty at the corrector's level is a
point higher in the lane than in the ring bench (49.83%), with the detector's data and the pump around
the clock path.

Settling from the rails
-----------------------

``make dcc-settle`` runs the dcc bench at tt for its header and cells, and then ``benches/dcc_settle.sp``:
``clk_buf`` and ``dcc`` with ``bias_gen``, 60 fF standing for the clock loads, and +30 mV held at
``clk_buf``'s input. It finds the preset by the ring bench's secant, and then runs a microsecond with INT
started at VCC and at VSS, and takes the duty over the last 20 periods. The run on commit 9baa344 gave:

========================= ============= ====================== ===================== =================
Start                     Duty (%)      Against the preset     INT after 1 us        INT over the last
                                        (point)                (V below VCC)         0.5 us (mV)
========================= ============= ====================== ===================== =================
preset (secant, 4 runs)   49.993                               0.2635
INT at VCC                50.003        +0.010                 0.2674                -30.8
INT at VSS                50.110        +0.117                 0.2690                +12.1
========================= ============= ====================== ===================== =================

The clock ran through both runs. From VCC the loop settles within 0.01 point of the preset. From VSS
it had not settled after a microsecond: the duty was 0.12 point from the preset and INT still rose by
12 mV over the last half microsecond, towards the level of the run from VCC. INT also kept drifting at
the end of the run from VCC while its duty already agreed with the preset, and both runs end 4 to 5 mV
below the preset's level, so the duty's relation to INT moves slowly over the first microsecond
(probably with the HBTs' temperatures), which the short runs of the search do not see. The preset's
duty, not its level, is what agrees with the settled loop. ``make dcc-settle`` on commit 8562fc8 gave the same figures to the last
digit shown, so the run from VSS still ends 0.117 point from the preset after a microsecond, which is
more than the 0.1 point asked. That run starts INT at VCC - 2.6 V, 0.1 V below VSS at tt, and it has
not been run again from VSS itself.

Failures met during design
--------------------------

*An hv NMOS sense pair read the duty 2.7 points low.* The first design sensed CKP and CKN with an hv NMOS
pair of 5 um / 0.5 um, and it settled at 47.3% with no offset held. At 20 uA the pair did not switch
fully on the clock's 250 mV, and its CKP side, with its drain at VCC, likely conducted more than its CKN
side, with its drain at INT, through drain-induced barrier lowering. The sense pair is now npn13G2.

*The steering pair's base current offset the integrator.* An npn13G2 steering pair drew about 0.09 uA of
base current from INT, about 0.4 point of duty. The steering pair is now hv NMOS.

*The PMOS source lost current near the top of INT's range.* With 40 um / 10 um devices and the reference
0.4 V below VCC, the residual was +0.31 point at +30 mV and -0.31 point at -30 mV, because INT's level
moved the source's current. The source is now four times wider.

*The sense pair's CKN side neared saturation.* With the reference 0.45 V below VCC, a held -30 mV put INT
0.53 V below VCC, where the CKN side's base-collector junction was forward biased by about 0.5 V, and the
residual reached -0.40 point. The reference sits 0.33 V below VCC, and the steering pair was made twice
as wide, so INT moves less.

*Stale start points failed on renamed nodes.* The generated nodesets of the clock path name
``clk_buf``'s first-stage nodes, and ngspice stops on a nodeset of a node that does not exist. The
first-stage nodes keep their names, and CORP and CORN join them through small rppd.

*The ring bench's raised-supply runs failed at ss_hot.* With the corrector and the mismatch probes in, the
ring bench's operating point with VDD 5% up at ss_hot failed by gmin and source stepping (a time step too
small at ``bias_gen``'s Q1), so the ss_hot margins had no value. During the stepping ngspice reported a
singular matrix at the inner base of a probe diode, which an ideal 10 uA source fed. The probes are now
fed through 150 kOhm, and the same run on a trial copy converged with VDD up (2.6586 GHz against
2.6586 GHz at the nominal supply). The lane and ``blocks`` runs at ss_hot stopped on the same kind of
warning, at the corrector's sense pair, inside gmin stepping that then completed. Their log check now
excuses a singular matrix only inside an operating point's stepping that completes
(``benches/lanelib/spicelog.py``), and still fails on one anywhere else.
