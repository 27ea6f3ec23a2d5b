Lane assembly
=============

The lane bench (``benches/lane.py``) writes ngspice decks from ``benches/lane_netlist.sp`` (pads,
equaliser, detector, pumps, filter, ring, clock path, clock crossing and word clocks) and
``benches/lane_words.sp`` (data crossings and deserializer). It sends 159 bits of PRBS7 (32 settling
bits and 127 counted bits) through the channel and counts the wrong bits in the 20-bit words. The phase
pump is enabled through the operating point, as a plain DC level through the logic's 1 kOhm output
resistance, and the frequency loop is held off.

Before the whole lane runs, the bench finds the point at which the phase loop is at rest, so that the
counted bits see the loop as it settles in the product and not a start-up transient of the bench.

Clock phases and bit order
--------------------------

The detector's even stream Q0 (from its L3 latch, transparent while CK is low) changes just after the
falling CK edge, and the odd stream Q1 just after the rising edge. ``div_cml2`` gives CK2I from its slave
latch, which also changes after the falling CK edge, and CK2Q from its master, after the rising edge, so
CK2Q leads CK2I by one UI. Each demultiplexer must therefore run on the phase of the other edge:

============================= ============ ========================================================
Block                         Clock        Edge that moves its outputs
============================= ============ ========================================================
Even demultiplexer (Q0)       CK2Q         CK2Q rising, one UI after Q0 changed
Odd demultiplexer (Q1)        CK2I         CK2I rising, one UI after Q1 changed
Clock ``cml2cmos``            CK2Q crossed CMOS CK2 rises on the falling CK2Q edge
Shift registers               CMOS CK2     CK2 rising, a UI after the odd streams change
============================= ============ ========================================================

The even streams change on CK2Q rising and the odd streams one UI later, so all four hold together for
three UI. The shift edge comes two UI after the even launch plus the extra delay of the CK2 net and the
buffer inside ``des_1to5`` (109 ps from CMOS CK2 to the flops' clock at tt), which puts it 32 ps ahead of
the middle of that window. At tt the flops see 245 ps of setup after the odd streams change and 286 ps
of hold before the even streams change again.

At the shift edge each stage holds, oldest first, even B, odd B, even A and odd A, and Q4 is the oldest
stage. In serial order a word therefore reads DES[14], DES[19], DES[4], DES[9], then DES[13], DES[18],
DES[3], DES[8] and so on to DES[10], DES[15], DES[0], DES[5]. Of the 24 orders of the four streams only
this one gives no wrong bit in the tt run, and every other order gives 18 or more of 127.

Rest point of the loop
----------------------

The preset runs are the lane without the data crossings and the deserializer, which do not load the
clock path. Each holds the filter's two nodes at one voltage by ``.ic`` and sends the same bits. It is
measured over a 3 ns span that starts at 6 ns, or 8 UI after the data reaches the detector if that is
later, and the run is repeated longer when the data comes too late for the span. From each run the bench
takes:

- the ring's frequency,
- the phase of the data crossings against the clock edges at the detector input, with the clock's edge
  times stretched to the nominal rate,
- the pump's mean current, as the mean drop across the filter's R1 plus R1 C2 times the slope of VCTL.

The search starts from a guess of the filter voltage and the transmitter delay for each corner. A corner
without a guessed delay first puts the data midway between the clock edges. Each run then moves the
filter voltage by the ring's gain (a secant once two phased runs differ by 0.5 mV) and the delay by the
pump's offset over its slope against phase (a secant between runs, kept within a factor of three of
6.8 mV per UI), never more than 0.3 UI from midway. The search stops once the ring is within 300 ppm and
the next phase step is below 0.03 UI, and fails after six runs.

The main run starts from the last preset. Its transmitter is delayed by that preset's delay, and its
filter starts at that voltage.

Measurements
------------

All of these are taken over the counted bits, moved to the detector input by the whole bits that the
data takes to arrive there.

======================== ========================================================================
Figure                   Definition
======================== ========================================================================
errors, bits             wrong and counted bits in the words, at the latency that best matches the
                         first 32 counted bits
eye_width_ui             widest gap of the data's 0 V crossings at the detector, folded on the UI
eye_height_mv            vertical opening at the eye's best phase
sampling_margin_mv       smallest \|DP - DN\| at any edge of the recovered clock
clock_to_crossing_min_ui smallest distance of a recovered clock edge from a data crossing
duty_pct                 clock cycle at the detector farthest from 50%
energy_pj_per_bit        mean power of VCC and VDD over the bit rate
vctl_drift_mv            largest \|VCTL - preset\|
filter_drift_mv          largest \|C1 - preset\|
preset_error_ppm         ring frequency error of the last preset run
lane_cpu_s, total_cpu_s  CPU time of the main run, and of it and every preset run
======================== ========================================================================

The run writes ``lane_summary.json`` in the run folder with the counted window, the preset, the
transmitter's start, the UI, the settings, the short hash of every file the decks read, and the figures.
``eye_width``, ``sampling_margin`` and ``clock_to_crossing`` in ``benches/lane.py`` take the waveform and
a window, so other benches measure the same way.

Run time
--------

The choice of step, solver and bit count is measured in the run-time note (``lane_runtime.rst``). Set
``LANE_STEP_PS``, ``LANE_SOLVER``, ``LANE_RELTOL``, ``LANE_TRTOL``, ``LANE_METHOD`` or
``LANE_TAIL_BITS`` to override a setting, ``LANE_PRESET`` to a summary file to reuse its preset, and
``LANE_SAVE`` to add vectors for a diagnostic run. None of them is set in CI.

Failures met while assembling
-----------------------------

Ring nodes held by ``.ic``
   The transient operating point failed (the HBT self-heating node went to NaN) whenever a ring node
   was held by ``.ic``, even 20 mV off balance. A 40 ps bench current pulse into one ring output at
   t = 0 now starts the ring, so every run of a corner starts the ring the same way. ``.ic`` stays on
   the loop filter's two nodes, where it converges.

Net name shared by the data and the frequency pump
   The phase-frequency detector's DN output and the detector's negative data input were both named
   ``dn`` in the lane netlist. The frequency pump's input then loaded the data line, and the equaliser's
   output sat 190 mV off balance with no data. The frequency loop's nets are now ``pfd_up`` and
   ``pfd_dn``.

Demultiplexers sampling their own stream's transitions
   With the even demultiplexer on CK2I and the odd one on CK2Q, each demultiplexer's first latch
   closed 3 to 4 ps after its stream changed, so small edits elsewhere turned 0 wrong bits of 153 into
   64. The demultiplexers now run on the opposite phases, and the clock ``cml2cmos`` takes CK2Q crossed,
   so the shift edge stays inside the new common window. The bit order was found again from the run.

Pump enable as a step
   PD_EN rose at 0.3 ns, and the pump's cascode bias took over 25 ns to settle, which kicked VCTL by
   -62 mV. The pump now only steers its current while EN is low, and PD_EN is a DC level through the
   operating point. The bench fails any run whose filter nodes do not start at the preset, and prints
   the largest VCTL excursion over the counted bits.

Phase loop not at rest
   The counted bits saw the recovered clock drift from mid-eye to within 0.04 UI of the crossings. Three
   causes were found. The ring's tail gates (SIGG and CCG in ``vco_ring``) are pushed 3 to 4 mV up as the
   ring starts and settle back over about 5 ns, so the free-running ring's frequency rises by about
   2700 ppm during the first 10 ns, while the old presets measured it from 2.5 ns. Before the data
   arrives the detector's inputs are balanced and the pump pumps up, which leaves about 0.7 mV on C2
   (1.8 mV at ff_cold) that drains over the first counted bits. And the pump's zero does not lie midway
   between the clock edges: the pump's mean current is zero with the data later than midway by 0.04 UI
   at tt, 0.16 UI at ss_hot, 0.02 UI at ss_cold and 0.06 UI at ff_cold. The pump gives 5 to 7 mV on R1
   per UI of phase, which at the ring's gain (about 2000 ppm per mV) pulls the phase back with a time
   constant of about 15 ns, close to the 23.5 ns of counted bits, so a frequency error of 1000 ppm holds
   the clock 0.07 UI off. The preset now measures the ring and the pump from 6 ns, and it sets the data
   at the pump's zero rather than midway. Over the counted bits the clock now moves by about 0.09 UI at
   tt, ss_hot and ss_cold (0.3 UI or more before), and by 0.25 UI at ff_cold, where the ring's start
   settles more slowly than the 9 ns preset run.

Sparse start of the bit sequence
   The seed used first (0x55) starts PRBS7 with runs of six equal bits, so the first 4 ns at the
   detector held five crossings, too few to align on. The seed is now 0x76, whose first 30 bits hold 19
   transitions and no run longer than three. The 127 counted bits still cover the whole sequence.

Operating point at ss_cold and ff_cold
   The whole lane's operating point failed at ff_cold, and at ss_cold ngspice fell back to a transient
   operating point that ignored the ``.ic`` on VCTL, so the ring ran 39% fast and every bit was wrong.
   The lane decks carry ``.option rshunt=1e8``, and the bench fails any run whose filter nodes do not
   start at the preset. With the pump on through the operating point every corner now converges, but
   ff_cold still needs ngspice's dynamic gmin stepping. A ``.nodeset`` on every node of the lane
   (2072 values from its own operating point) lets Newton converge directly, and one on the bias core,
   the CML blocks or the CMOS blocks alone does not, so only the bias core's nodes are set, which keeps
   it off its zero-current solution.

Time step too small at ff_cold
   At a 5 ps maximum step the ff_cold transient stopped with a time step too small in an equaliser
   input pair, at 2.3 ns with the nodeset and at 0.1 ns without it, and gear stopped at 0.46 ns. The
   ff_cold corner runs at 3 ps, where all its runs finished.

Deserializer supply ramped after the operating point
   A 1.2 ns ramp of the deserializer's VDD after the operating point was tried to help convergence. With
   it every corner gave 59 to 64 wrong bits of 153 while the eye at the detector stayed open. The ramp
   was taken out. The wrong bits came from the demultiplexer phases above.

Bit order
   The first run at tt counted 40 wrong bits of 153 with a clean eye. Each stream alone matched the
   PRBS7 with no error, so the four streams' serial order was wrong in the bench. The order is now
   taken from the clock edges and checked against every other order, as above.

Operating points at ss_hot and ff_cold with the duty corrector
   With the corrector and the degenerated first stage of ``clk_buf`` in the clock path, the preset
   deck's operating point failed by gmin and source stepping (a time step too small at ``bias_gen``'s Q1)
   at ss_hot from its first preset and at ff_cold from its fourth, while the presets around them
   converged. Which preset fails moves with a few microvolts of VCTL. Each corner now has a generated
   solution of every node of the preset deck at its ``START`` (``benches/start/lane_CORNER.txt``, written
   by ``python3 benches/lane.py start CORNER RUN_FOLDER [HINT]`` from a lane run's folder), and every
   lane deck starts from it. The solutions at ss_hot and ff_cold were found from the tt solution and
   from a converged ff_cold preset as hints. Where a preset's operating point still fails, the search
   solves the last converged preset's operating point again and starts the failed preset from it. At
   ff_cold the failed fourth preset then converged by plain Newton steps in 15 s. Regenerate the files
   after any change to the lane's circuits or to ``START``.

Operating points at 105 C
   At 105 C no start removes ngspice's gmin stepping. One npn13G2 fed 1 uA of base current with 2 kOhm
   to VCC, at ss_hot's kit sections, fails the plain Newton iteration and converges only by dynamic gmin
   stepping, from 50 C up, with self-heating off (``selft=0``), with a nodeset on every node at its own
   solution, and with ``itl1`` raised to 2000. The same deck converges by plain Newton steps at 27 C. In
   a trial copy of the kit's card (not used in any bench) the plain iteration at 105 C converged with
   ``xvo``, the temperature exponent of the quasi-saturation voltage ``vo``, set to 0 or 0.3 instead of
   1.5, and the base and collector moved by less than 10 uV. With ``xvo`` at 0 it failed again for
   ``vo`` raised from 0.8 to 1.2 V, and that card converged at 27 C. The failure therefore lies in
   ngspice's VBIC with the kit's ``vo`` mapped to a hot temperature, which the project can't change.
   In the CI run on commit bdb3615 every operating point of every bench checked at ss_hot fell back to
   dynamic gmin stepping (13 of 13 in the ring bench, and the lane, detector, corrector, crossing,
   demultiplexer and divider decks alike), and none in the ring and lane decks at tt, ss_cold or
   ff_cold.

   The ring bench's operating point at ss_hot (BAND2, VCTL 0.35 V) took 72 s of CPU by dynamic gmin
   stepping from the tt nodesets and 76 s from a nodeset on each of its 911 nodes at its own solution.
   The inner nodes of the VBIC and PSP devices (2348 of them) take no nodeset and no ``.ic``, so a
   ``tran ... uic`` from the full solution stopped at its first time point, at a VBIC inner collector
   that started at 0 V. A failed operating point prints an error, which voids the ring deck's whole
   run, so the deck can't try again. The two runs that failed in CI behave as follows in trial decks:

   ========================== ======================= ======================= =======================
   Start                      VCC 5% up (BAND2)       BAND0 at VCTL 0.85 V    Note
   ========================== ======================= ======================= =======================
   tt nodesets, gmin 1e-9 S   fails                   fails                   as in CI
   no nodesets, gmin 1e-9 S   converges (29 s)        fails
   BAND2 solution, 1e-9 S                             fails
   tt nodesets, KLU                                   fails
   tt nodesets, rshunt 1e8                            fails
   tt nodesets, gmin 1e-10 S  converges (67 s)        converges (69 s)
   no nodesets, gmin 1e-10 S  fails                   converges (29 s)        corrector level 64 uV off
   no nodesets, latches held  fails                   fails                   seven latches, ``.ic``
   tt nodesets, VB1 held      converges (47 s)        converges (65 s)        ``bias_gen``'s Q1 node
   ========================== ======================= ======================= =======================

   With gmin at 1e-10 S in every run at 105 C, ``signoff sim signoff/bierate.toml ring --corner ss_hot``
   on a trial copy of commit dfda5db converged BAND0 at 0.85 V (0.9992 GHz) and failed the VCC 5% up run
   again, whose corrector level the search had put 64 uV from the trial deck's. Which run fails
   therefore moves with microvolts of the start. The stepping failed at ``bias_gen``'s Q1, whose core
   also has a state without current, and holding Q1's node VB1 at its own level through the operating
   point made every run that had failed converge. The ring deck now does so at the hot corners (see
   ``doc/notes/ring.rst``, Start at 105 C), and the bench ran whole at ss_hot. The lane's second preset at ss_hot (VCTL 0.6745 V) failed dynamic gmin stepping from the
   generated start, from the first preset's solution, with no nodesets, with gmin at 1e-9 and 1e-10 S,
   and with the clock held decided by ``.ic`` as in the ring bench. With ``bias_gen``'s core and its
   outputs (VBG, PG, OG, VFB, VB1, NT, VCCL, VTERM, VREF) held by ``.ic`` at the generated start's
   values, which do not depend on the preset, dynamic gmin stepping failed and true gmin stepping
   converged, with the filter and the corrector at their preset, but that operating point and its
   first 0.1 ps took 886 s of CPU. With VB1 alone held, the same operating point converged by dynamic
   gmin stepping in 131 s. Every lane deck therefore holds VB1 by ``.ic`` at 105 C, at the level of the
   corner's generated start (``preset_ics`` in ``benches/lane.py``; 0.670716 V at ss_hot), which the
   filter and the corrector do not move. In ``signoff sim signoff/bierate.toml lane --corner ss_hot`` on
   commit 52bd692 the first preset took 207 s of CPU (ring +6976 ppm, as in CI) and the second, which
   failed in CI, converged and took 216 s (VCTL 0.67451 V, ring +1759 ppm, duty 50.68%). The search
   settled in three presets (VCTL 0.67334 V, +148 ppm, corrector at VCC - 0.3377 V), and the whole lane
   ran, its operating point by dynamic gmin stepping, with the ss_hot figures below (schematic blocks,
   extracted ring). The command took 1974 s of CPU: 541 s for the blocks, 664 s for the three presets
   and 764 s for the whole lane.

   ======================== ============
   Figure                   ss_hot
   ======================== ============
   errors, bits             0 of 127
   eye_width_ui             0.708
   eye_height_mv            446
   sampling_margin_mv       214
   clock_to_crossing_min_ui 0.239
   duty_pct                 50.80
   energy_pj_per_bit        12.39
   vctl_drift_mv            1.09
   model eye width, margin  +0.81 %, -2.61 % against the transistors
   ======================== ============

Whole-lane operating point of the thin-oxide stress bench
   ``benches/lv_stress.sp`` solves a plain ``op``, where ngspice applies no ``.ic``, so the corrector's
   integrator INT is free. With the ring at its balanced point the sense pair's CKN side and the PMOS
   source carry 10 uA each into INT, and the corrector's loop through ``clk_buf`` has no DC gain limit,
   so INT is set by the devices' output conductances alone. At VCC 2.625 V at ss_hot's kit sections
   and -40 C the operating point converged only by source stepping (dynamic and true gmin stepping
   failed), and a DC sweep of the temperature from there fell back to stepping at its next 5 C step. With
   INT held at VCC - 0.33 V by a source behind 1 Ohm, as the bench holds VCTL, the -40 C point converged
   by dynamic gmin stepping, but every later point of the sweep fell back to stepping, and the 105 C
   operating point still failed by gmin and source stepping. At ff_cold's kit sections with INT held
   the same way, -40 C converged by source stepping and 105 C failed as before. ngspice then starts its transient
   operating point (10 us at 100 ns steps by default), which the bench's 20 minutes cut off in CI. With
   the transient operating point set to 20 ns at 10 ps steps after a 2 ns supply ramp (``optran 0 0 0
   10p 20n 2n``), the ss_hot deck with INT held had not finished after 11 minutes of CPU. A transient
   operating point with INT held and ``bias_gen``'s VB1 held by ``.ic`` at ss_hot's level failed by gmin
   and source stepping too, with no nodesets and with the lane's generated ss_hot start as nodesets
   (stopped in true gmin stepping after 13 minutes), so the held VB1 that mends the ring and lane decks
   does not mend this one. The row ``lv_terminal_max`` has no value at ss_hot and ff_cold.

   Attempt 3 reaches the stress point by continuation from the lane's generated start at ss_hot
   (``benches/start/lane_ss_hot.txt`` and ``benches/start/words/lane_ss_hot.txt``, solved at VCC
   2.375 V and VDD 1.14 V). ``benches/start/lv_stress_holds.sp``, which ``python3 benches/lv_stress.py
   holds`` writes, holds every node of that start with a B source that draws g times the node's
   distance from its level, and the nodes at VDD are raised to 1.26 V. At 105 C a DC sweep raises VCC
   from 2.375 V to 2.625 V in 1 mV steps while g falls from 1 S over 15 decades to exactly zero at
   2.625 V, so the sweep's last point is the free lane's own operating point. ``benches/lv_stress.py``
   reads that last point and fails a sweep that stopped early or ended with g above zero. The corner's
   own temperature, where it differs, is a plain ``op`` with the holds off. The bench also turns off
   ngspice's transient operating point (``optran 1 1 1 0 1u 0``: a zero step sets the fallback off,
   see ``README.optran`` and ``com_optran`` in ngspice's ``optran.c``), and it stops when the hot sweep
   fails.

   The trials that led there ran at 105 C with the transient operating point off, on commit e1a87bd's
   circuits, by ngspice on the deck that signoff writes. Every first point of an analysis starts from
   ngspice's junction initialisation, so a continuation has to begin inside one DC sweep.

   ============================================================ =========================================
   Trial (ss_hot's kit sections unless named)                   Outcome
   ============================================================ =========================================
   nodesets from the start, nodes above 1.30 V raised by        first point in dynamic gmin stepping after
   0.25 V, INT and VB1 held, ``op`` at VCC 2.625 V              9 CPU minutes (stopped)
   every node held at 1 S to those raised levels                gmin and source stepping failed (84 s)
   every node held at 1 S to the start, ``op`` at VCC 2.375 V   converged by dynamic gmin stepping (55 s)
   the same holds released by a DC sweep of a dummy source      all 61 points in 36 s; INT settles at
   at VCC 2.375 V and VDD 1.14 V                                2.043 V
   a gain that reads v(vcc) without a bound                     first point failed, as v(vcc) is 0 V in
                                                                the first iteration, where the gain
                                                                comes to 10 to the 142 S
   levels that follow v(vcc)                                    first point failed
   a gain switched by a node (a source set by ``alter``)        first point failed, as the holds are off
                                                                in the first iteration
   VCC and VDD ramped in a transient, holds released in time    transient operating point converged after
   after the ramp, nodesets and ``.ic`` as in the lane bench    about 10 CPU minutes (stopped at 14)
   ``dc temp -40 105 1`` at ff_cold's kit sections, no holds    -39 C fell back to stepping (stopped)
   the sweep of VCC, bounded gain, steps of 2.5 mV              stopped at 2.43 V
   the same, steps of 1 mV                                      reached 2.625 V: 251 points in 69 s
   the same at ff's kit sections (105 C, hot sweep only)        reached 2.625 V in one deck and stopped at
                                                                2.479 V in another that differs only in
                                                                holds with zero gain, with steps of 1 mV
                                                                and of 0.5 mV; steps of 2.5 mV reached it
   ============================================================ =========================================

   With every hold intact, the figures at the free operating point are as follows. The ff figure is
   the hot sweep alone, and the -40 C point of ff_cold was not reached in these runs.

   ============ ========= ======================== =====================
   Kit sections Figure    Worst device, terminals  CPU of the ngspice run
   ============ ========= ======================== =====================
   ss_hot       1.2621 V  ``xbanddrv.x2.xmop``, ds 69 s (1 mV steps)
   ff, 105 C    1.2678 V  ``xbanddrv.x2.xmop``, ds 37 s (2.5 mV steps)
   ============ ========= ======================== =====================

   These are the figures the lane had before the duty-cycle corrector (1.262 V and 1.268 V), but
   they are not the row's values. ``signoff sim`` writes every name into the drawn ring as a flat name on every
   deck line, so ``xvco.x1_xq1.t`` (the thermal node of the ring's device ``X1_XQ1``) becomes
   ``xvco.x1_xq1_t``, which is no node, and the 82 holds on the ring's device-internal nodes land on
   new nodes. Without those holds the first point fails by gmin and source stepping. The figures
   above come from the deck with those 82 lines put back to the generated names. Under ``signoff sim`` the hot sweep
   therefore fails at its first point, and the run stops with no value after 78 s of CPU at ss_hot and
   76 s at ff_cold, against 728 s at ss_hot on commit e1a87bd (130 s and 111 s on commit 9c52d31, which
   only turned the transient operating point off). The row ``lv_terminal_max`` stays without a value
   until the sweep can name the ring's device-internal nodes.
