Ring layout
===========

``vco_ring`` is the one drawn block. ``layout/vco_ring.py`` places the kit's KLayout PCells (npn13G2,
nmosHV, pmos, rppd, cmim, ptap1 and ntap1) and draws their wires, and ``make layout`` runs it with
``$PYTHON_EXE`` into ``build/gds/vco_ring.gds``. ``make plots`` renders ``doc/vco_ring_layout.png`` from
that file. The block is 123.3 um wide and 123.9 um high (15 277 um2) and holds 111 devices.

Floorplan
---------

The four delay cells are one cell, 29.2 um by 58.9 um, placed four times in a row at its own width, so
neighbouring cells join their rails and each cell's outputs meet the next cell's inputs at the shared edge.
Each cell mirrors about its vertical axis: Q1, Q3 and the OUTN loads lie on one side, Q2, Q4 and the OUTP
loads on the other, and each tail (two 8 um fingers, merged by LVS with the other side's two into the
schematic's m=4) sits either side of the axis. From the bottom, a cell holds the VSS rail, the tail gate
rails SIGG and CCG, the tails, the npn row with the stage tracks, the output buses, the band switches in
one n-well at VCC, the three BANDG rails, the rppd loads and the VCC rail.

The bias and replica section (78 um by 62 um) sits under the row. Its VSS strap joins the row's VSS rail
on Metal3. SIGG and CCG rise on Metal4, and BANDG2..0 and VCC rise on Metal5 over the return wire, to the
rails of the row.

The stage nodes run on four Metal3 tracks between the cross-coupled emitter bus and the npn row, 1 um
apart. From the top they are A (OUTP, and INP up to Q1's base), D (INP's long track), C (INN's long
track) and B (OUTN, and INN's first part). INN must cross the cell to Q2's base, so it steps down to
track C. INP steps down to track D, which runs just as far, although Q1's base sits on track A. The
order A D C B maps onto itself when P and N are exchanged and the list is read backwards, so each P wire
has an N wire at the mirrored place. The base wires of Q1 and Q3 and OUTP's drop from its output bus
reach down to tracks C and B, as Q2's, Q4's and OUTN's must, so both sides cross the same tracks.

The return wire takes X4's outputs back to X1's inputs, crossed. CKP runs on Metal4 0.25 um above track A
and CKN 0.25 um below track B, so CKP couples to the P tracks as CKN does to the N tracks, and the two
stay about 4.5 um apart. Metal5 steps at both ends of the row join them to the tracks, and they cross
once at the left end. Each is 130.3 um long with the same metals and the same number of vias.

Wires that carry a cell's current are sized for 2.5 mA a cell at 1 um of metal width per mA: emitter,
collector, tail and output buses are at least 2.5 um wide, and the VCC and VSS rails are 3 um on each of
Metal1 to Metal3, 9 um in all, which carries the whole row's 10 mA from either end.

========= ======== ============================================
Port      Metal    Place
========= ======== ============================================
CKP, CKN  Metal4   return wires above and below the tracks
VCC       Metal3   top rail of the row
VSS       Metal3   bottom rail of the row
BANDG2..0 Metal3   band rails of the row
ISIG, ICC Metal3   bottom edge of the bias section
IREF      Metal3   bottom edge of the bias section
ITAIL     Metal3   bottom edge of the bias section
VCCL      Metal3   bottom edge, a labelled stub (no device uses it)
========= ======== ============================================

Checks and extraction
---------------------

``signoff/ring.toml`` runs the kit's KLayout DRC deck, Magic's extraction with netgen's match against
``circuits/vco_ring.sp``, and the bench ``ring_alone`` on the extracted netlist at the four corners. The
extraction is capacitance only and gives 687.2 fF of wiring (``vco_ring.wiring_fF``). Each stage node
carries 21.9 to 22.9 fF of it, CKP and CKN 33.6 and 34.3 fF, and the filtered tail gates 61 to 69 fF. The
schematic's estimated wire loads on CKP and CKN (15 fF each) were taken out when the extraction replaced
them. Every bench of ``signoff/bierate.toml`` now simulates the extracted ring.

The deck's M1.e check does not report every space under 0.22 um beside a Metal1 line wider than 0.3 um
(see the design failures below), and no check in CI looks for one. On the layout of commit 6ace20b a
KLayout space check run outside CI found no Metal1 space under 0.22 um and no Metal2 to Metal5 space under
0.24 um over a run of more than 1 um, and the kit's deck and LVS passed
(``signoff run signoff/ring.toml --only drawn``).

``ring_alone`` carries the ring with ``vco_bias``, ``band_drv`` and ``bias_gen`` from their schematics and
the clock buffer as its load, and prints the smallest of the six tuning margins, either side of 0.81, 1.35
and 2.7 GHz over VCTL 0.35 to 0.85 V. After each run, ``benches/ring_balance.py`` reads the extracted
``vco_ring`` from the run's deck, sums every capacitor on each stage node, and prints
``pn_cap_balance_pct``, the largest difference between the P and N node of a stage over their mean. The
row ``ring_pn_balance`` holds it to 5%, because a P node loaded more than its N node pushes the clock's
duty cycle the same way in every stage. The planted fault ``ring_switch_drain_open`` leaves the BAND1
switch's drain off OUTP in the delay cell, and LVS catches it.

Stage node balance
------------------

The wiring capacitance of each stage node, from ``signoff extract signoff/ring.toml vco_ring`` and
``benches/ring_balance.py``, before and after the tracks were balanced (fF):

=========== ================== ================== ==================
Stage pair  Commit 93f4af1     Commit 6fc69fb     Difference after
=========== ================== ================== ==================
S1P / S1N   20.11 / 23.22      22.94 / 22.34      2.66%
S2P / S2N   19.77 / 23.07      22.52 / 22.15      1.65%
S3P / S3N   19.11 / 22.96      21.85 / 22.02      0.76%
CKP / CKN   35.45 / 34.77      33.62 / 34.31      2.04%
=========== ================== ================== ==================

Before, the N nodes carried 14 to 18% more than the P nodes, and CKN coupled 1.1 to 1.65 fF into the
inner N nodes against 0.3 to 0.8 fF from CKP into the P nodes. Now each stage node couples 0.07 to
1.83 fF to CKP and CKN, and the largest P against N coupling pair is the same on both sides of the swap
(S3P to CKP 1.83 fF, S3N to CKN 1.61 fF). S1P carries about 0.8 fF more to VCC than S1N, where the bias
section's VCC strap crosses the tracks of the first cell, and that is the largest remaining difference.

The coupling between CKP and CKN fell from 9.5 to 5.8 fF and between the nodes of a stage pair from 4.2
to 2.6 fF. Those count twice for a differential swing, so the ring runs faster although the P nodes
gained about 2.8 fF each.

Results of the sign-off run
---------------------------

``signoff run signoff/ring.toml`` on commit 6fc69fb ended with ``SIGNOFF PASS``. DRC found no violation
(density and antenna rules are not run), LVS matched uniquely, the extraction gave 687.2 fF of wiring and
no resistors, ``pn_cap_balance_pct`` was 2.657%, and LVS caught ``ring_switch_drain_open``. ``ring_alone``
on the extracted ring gave the margins below (%), low side 1 - f(0.35 V) / target and high side
f(0.85 V) / target - 1. The smallest is the row's figure, against the specification's 10%. The older
figures, from the CI run on commit dc6b694, are in parentheses.

========= ================= ================= ================= ===============
Corner    BAND0 low / high  BAND1 low / high  BAND2 low / high  Smallest
========= ================= ================= ================= ===============
tt        31.1 / 56.1       31.1 / 53.5       27.0 / 52.9       27.0 (29.8)
ss_hot    43.4 / 22.5       42.8 / 21.4       38.7 / 21.6       21.4 (18.1)
ss_cold   39.5 / 38.7       39.1 / 37.5       36.1 / 38.1       36.1 (33.5)
ff_cold   18.3 / 97.0       18.9 / 92.1       15.1 / 90.0       15.1 (18.8)
========= ================= ================= ================= ===============

The run on commit 21fb16d, with ``ring_alone`` started from each corner's own operating point, passed again
with the same margins. The ring is 3 to 5% faster than before at every corner, so the smallest margin moved from the top of
BAND1 at ss_hot to the bottom of BAND2 at ff_cold. The lane's presets (``START`` in ``benches/lane.py``)
were found on the older layout and sit a little above the new rest points.

Design failures
---------------

**Latch-up distance (LU.b).** In the bias section the sink pair sat in the middle of a 65 um row of NMOS
whose only substrate ties were at its ends, more than 20 um from its N+ diffusion. A third ptap1 above the
pair, tied to the VSS track, mended it.

**Via arrays (V1.b1, V2.b1).** Arrays of more than three by three vias need 0.29 um between vias, not
0.22 um. Every array is now drawn at 0.29 um.

**Overlapping via stacks (V1.a, V1.b, V2.a, V2.b, M2.c1, M3.c1).** Where a collector's via stack met a
switch's drain plate, two arrays overlapped off grid. All arrays now sit on one grid centred on the cell's
axis, so arrays that overlap share their vias.

**Drain wire beside a wide collector (M1.e).** In each half of each delay cell, BAND0's 1 um Metal1
drain wire ran 0.195 um from the outer transistor's 3 um collector Metal1 over 2.3 um, where a line
wider than 0.3 um needs 0.22 um beside it over a run of more than 1 um. The kit's DRC deck does not
report this space (its M1.e check compares Metal1 with its own wide part and passed all eight). The
drain wire now stops 0.22 um short of the collector and keeps its 1 um width towards the axis.

**LVS.** The cell, the row and the whole block matched at their first runs. Two trial errors on a scratch
copy (an uncrossed return wire and an rppd 5 % long) were refused by the match, as expected.

**Bands too slow after extraction.** With the loads sized on schematics, the extracted ring ran 14 to 31 %
slower at tt (most in BAND0), and at ss_hot the top of BAND0 and BAND1 missed their targets (margins of
-13.9 % and -8.6 %, BAND2 +6.0 %). Each stage node gained about 20 fF of wiring against about 45 fF of
device capacitance, and the low bands, whose delay is mostly load RC, lost the most. The loads and the
replica loads were shortened, which keeps the swing and raises each band's tail current by the same
factor. The runs below are ``signoff sim signoff/ring.toml ring_alone`` on the extracted ring.

=============================== ================== ============================ ====================
rppd length BAND2/1/0 (um)      tt margin (%)      ss_hot upper margins (%)     ff_cold lower (%)
=============================== ================== ============================ ====================
3.7 / 5.35 / 10.3 (schematic)   8.7                -13.9 / -8.6 / +6.0          not run
3.2 / 4.0 / 7.1                 30.7               14.1 / 13.8 / 17.4           not run
3.05 / 3.8 / 6.7                27.9               19.0 / 18.1 / 21.4           23.0 / 23.2 / 16.5
3.15 / 3.8 / 6.7 (drawn)        29.8               19.0 / 18.1 / 18.7           23.0 / 23.2 / 18.8
=============================== ================== ============================ ====================

**Operating point starts of the extracted ring.** signoff turns the dots of a probe inside a drawn cell's
instance into underscores (``xvco.x1.es`` becomes ``xvco.x1_es``), which also renames a device's own inner
node (``xvco.x117.1``) to one that does not exist, and ngspice stops with a syntax error on a ``.nodeset``
whose value is an expression on a missing node. ``benches/start_points.py`` now writes no nodeset for a
device's inner node or an unlabelled extracted net of a drawn cell, and its first pass falls back to gmin
stepping when the old start fails. The start files were written again from the extracted ring.

**Clock duty window.** With the extracted ring, the top band's run near the preset in
``benches/ring_curve.sp`` came out 7 % below the target at tt, and the duty cycle, read at the clock
buffer's output, which lags the ring, ran out of the transient. That run is now one period longer.

**Return wires between the stage tracks.** The first balanced layout ran CKP and CKN on Metal4 over the
two gaps either side of track D, 0.5 um apart. The coupling between them doubled to 19 fF and each rose
to 46 fF. They now run outside the tracks.

**An order of tracks that did not map onto itself.** With the tracks in the order A B D C, INP's long
track lay beside OUTN's track, so each P node coupled to the next stage's N node with nothing in
return. Across the crossed return wire both of these fell on CKN, which came out 6.1% above CKP. The
order A D C B has no such pair.

**N wires deeper than P wires.** With the order A D C B, OUTN's drop and the base wires to tracks B and
C crossed the other tracks while the P side's stopped at track A, and the N nodes stayed 2.5 to 6% above
the P nodes. A longer INP track gained only 0.05 fF a micrometre, because it lies between other tracks.
The P side's wires now reach as deep as the N side's.

