Lane run time
=============

A whole lane run is a handful of preset runs of the clock path followed by one transient of the whole
lane. CI runs it at every corner, so its cost sets the CI wall time. The lane bench prints
``lane_cpu_s`` (the main transient) and ``total_cpu_s`` (the main transient and every preset run), both
as user plus system CPU time of the ngspice processes.

Settings used in CI
-------------------

=========================== ================================================================
Setting                     Value
=========================== ================================================================
Maximum step                5 ps, 4 ps at ff_cold (see Step at ff_cold)
Solver                      KLU at tt and ss_cold, Sparse at ss_hot and ff_cold (see Solver)
Integration                 trapezoidal, reltol 1e-3, trtol 7
Bits sent                   159 (32 settling and 127 counted)
Simulated                   to the last sent bit's arrival at the detector plus 36 bits
Preset runs                 clock path only, 9 ns each, one to four of them
=========================== ================================================================

How it was measured
-------------------

Every setting was run at tt on the same circuits and, for the main transient, from the same preset (the
filter voltage and transmitter delay found by a 5 ps run), so that only the setting differs. The figures
are compared with the 1 ps run. CPU times come from a shared machine with other simulations running and
vary by about 20% from run to run for the same deck.

Main transient
--------------

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Errors
     - Eye width (UI)
     - Eye height (mV)
     - Sampling margin (mV)
     - Clock to crossing (UI)
   * - 1 ps, Sparse (reference)
     - 1672
     - 0
     - 0.7312
     - 490.4
     - 244.8
     - 0.222
   * - 2 ps, Sparse
     - 908
     - 0
     - 0.7314
     - 490.3
     - 244.7
     - 0.222
   * - 3 ps, Sparse
     - 682
     - 0
     - 0.7316
     - 490.2
     - 244.7
     - 0.224
   * - 5 ps, Sparse
     - 503
     - 0
     - 0.7325
     - 490.0
     - 244.7
     - 0.229

All four runs simulate 202 bits. The first 5 ps run simulated 226 bits (230 as before, less the bits
that the pipeline does not need) and took 628 CPU s, so the bit count is worth about 10%.

Against 1 ps, the 5 ps step moves the eye width by 0.0013 UI, the eye height and sampling margin by
less than 0.5 mV, and the clock-to-crossing distance by 0.007 UI. It is the largest step tried, because
a larger one would leave fewer than five points on an edge of the ring (about 25 ps from 20% to 80%).

Preset runs
-----------

A preset run of 9 ns took 150 to 180 CPU s at 2 ps and 50 to 90 s at 5 ps. The first preset runs went to
6.5 ns but needed four or five runs, because they started from one guess of VCTL at every corner,
measured the ring while its tail gates still settled and took the phase from a midway alignment. The
search now starts from a guess of VCTL and of the transmitter delay at each corner, taken from earlier
runs, and stops once the ring is within 300 ppm and the next phase step is under 0.03 UI. With the
guesses in the bench it takes two runs at tt and one at the other corners. A guess left behind by a
circuit change costs one or two more runs, so you should update ``START`` in ``benches/lane.py`` from the
last preset that a run prints.

Solver and tolerances
---------------------

KLU at 5 ps ran the main transient in about 435 s against 503 s for Sparse and gave the same figures to
four digits, but ngspice warned of a singular matrix at the detector's Q0N and inside ``clk_buf`` and
fell back to gmin stepping on the way. The bench fails a run on that warning, so the lane stays on
Sparse. A reltol of 2e-3 took 481 s with the same figures, a saving within the spread between runs,
so reltol stays at 1e-3. The gear method stopped at ff_cold with a time step too small in the first
equaliser stage at 0.46 ns, and the trapezoidal method at 5 ps stopped the same way at 2.3 ns, which is
why ff_cold runs at 3 ps (see Step at ff_cold below).

Whole run
---------

With the CI settings and the operating points found by the search, the whole runs on the final circuits
cost:

============ ========= ============== ============== ==============
Corner       Step      Preset runs    lane_cpu_s     total_cpu_s
============ ========= ============== ============== ==============
tt           5 ps      2              446 to 459     588 to 602
ss_hot       5 ps      1              428            501
ss_cold      5 ps      1              596            680
ff_cold      3 ps      1 to 4         824 to 898     1020 to 1281
============ ========= ============== ============== ==============

The first lane took 49 to 54 CPU minutes for its main transient and about 4 CPU minutes for each of four
or five preset runs. The main transient now takes 7 to 10 CPU minutes at 5 ps and 14 to 15 at ff_cold,
and the whole run stays under 11 CPU minutes at tt. The ff_cold run that needed four preset runs
started from an older guess of the transmitter delay.

Cost of a CI run by bench
-------------------------

``signoff run`` runs a bench once at every corner that one of its rows names (all four corners when a
row names none), for every sample and ``at`` point of the row, and a planted fault reruns its row's
bench at every corner. The table gives the runs that this makes in a CI run and the CPU time of one
run before the cuts below. The CPU time is the user and system time of ``signoff sim`` and its
children, taken with ``/usr/bin/time -v`` at ``-j 1``. CPU per CI is the number of runs times the mean
of the measured runs. The machine was shared with three other sets of simulations, and the same deck
took up to twice as long on a full machine as on a quiet one (``demux`` took 49 s at tt on a full
machine and 24 s on a quiet one), so you should compare decks only in paired runs or by their time
points and Newton iterations.

.. list-table:: CPU time of a CI run before the cuts
   :header-rows: 1

   * - Bench
     - Runs per CI
     - CPU per run at tt (s)
     - CPU per run at the costliest corner (s)
     - CPU per CI (min)
   * - ``lane``
     - 4
     - 828
     - ff_cold, see the table above
     - about 65
   * - ``blocks``
     - 8 (4 corners, 4 under ``pump_tail_ratio``)
     - 252 (the lane run's own block part)
     -
     -
   * - ``ring``
     - 14 (4 corners, 10 samples at tt)
     -
     -
     -
   * - ``pdcp``
     - 48 (8 at the corners, 40 samples)
     -
     -
     -
   * - ``divpfd``
     - 4
     - 103
     - 172 (ff_cold)
     - 9.2
   * - ``des``
     - 2 (ss_hot, ff_cold)
     - not run at tt
     - 206 (ff_cold), 150 at ss_hot
     - 5.9
   * - ``pump``
     - 4
     - 56
     - 93 (ff_cold)
     - 5.0
   * - ``demux``
     - 4
     - 49
     - 41 (ff_cold)
     - 3.0
   * - ``lv_stress``
     - 2 (ss_hot, ff_cold)
     - not run at tt
     - 75 (ss_hot), 69 at ff_cold
     - 2.4
   * - ``crossing``
     - 4
     - 34
     - 30 (ff_cold)
     - 2.1
   * - ``ctle``
     - 4
     - 23
     - 20 (ff_cold)
     - 1.5
   * - ``pad``
     - 8 (4 corners, 4 under ``termination_swapped``)
     - 1.2
     - 1.4 (ff_cold)
     - 0.2
   * - ``channel``
     - 1
     - 1.4
     -
     - 0.0
   * - ``logic_bench``
     - 2 (1, and 1 under ``logic_retry_cleared``)
     - 5.3
     -
     - 0.2
   * - ``logic_reset``
     - 1
     - 3.3
     -
     - 0.1

The lane's other corners cost the ``total_cpu_s`` of the table above plus about 250 s for the block
part, which makes ss_hot a little cheaper than tt and puts the four runs at 63 to 67 CPU minutes. The benches from
``divpfd`` down add up to about 30 CPU minutes before the cuts. The ring, ``pdcp`` and ``blocks``
benches are not measured here.

The whole CI run (``.ci/run`` on a clean clone of commit 7565fb9, 8 cores, with every cut above, the
generated starts of the ring and ``pdcp`` benches and the lighter ring deck of the blocks part) took
34.3 minutes of wall time and 209 CPU minutes (user 208.3, system 1.1). That is still above the 150 CPU
minutes that a 2-core machine needs to stay well inside its 120 minutes. The four lane runs took 579 to
1004 CPU s each plus 127 to 298 s for their block part, and the ring bench at ss_hot is the slowest
ring run, because its operating points fall back to gmin stepping from the tt nodesets. Note that CPU
times on this machine grow by up to two times when all cores are busy, so the figures of a quiet run are
lower.

CI run with the drawn ring
--------------------------

The CI run on commit dc6b694 (``.ci/run`` on a clean clone, empty home folder, 8 cores) simulates the
extracted ring in every bench and adds the ring's own configuration, ``signoff/ring.toml``. It took 45.7
minutes of wall time (2742 s) and 221.7 CPU minutes (user 13230.7 s, system 69.5 s), against 34.3 and 209
on commit 7565fb9. ``signoff/ring.toml`` costs about 3 CPU minutes, most of it the four ``ring_alone``
runs (89 s of wall time for its spec step, about 18 s for DRC, LVS, extraction and the planted fault).

The lane and ``blocks`` commands print the CPU time of each part (``took N CPU s``) in their
``command.log``. In seconds:

========= ============== ========= =========== ========== ========== ========== ========== ===========
Corner    Lane presets   Lane      total_cpu_s Lane's     of which   blocks     of which   of which
          (runs, CPU)    main                  block part ring       bench      ring       pdcp
========= ============== ========= =========== ========== ========== ========== ========== ===========
tt        1, 80          533       614         135        74         141        71         56
ss_hot    2, 160         487       647         342        248        345        258        72
ss_cold   1, 98          637       735         175        99         189        108        65
ff_cold   1, 143         833       975         187        105        206        118        67
========= ============== ========= =========== ========== ========== ========== ========== ===========

The four lane runs and their block parts add up to about 64 CPU minutes and the four ``blocks`` runs to
about 15. The ``blocks`` reruns under the planted fault ``pump_tail_ratio`` took 126, 289, 136 and 153 s.
The ring part is the largest block part at every corner and costs most at ss_hot, where the operating
points fall back to gmin stepping from the tt nodesets.

``lv_stress`` at ff_cold took about 15 CPU minutes in this run, against about 1 before (69 s in the table above). Its second
operating point, written by a 0.1 ps transient at 105 C, needed 1455 time points (59 at -40 C), because
the solver crawled at steps near 1e-17 s from the initial time point, and the raw file grew to 250 MB. A
trial with a shorter transient stopped with a time step too small in ``bias_gen``'s Q1 (``xbias.xq1``).
The bench now holds VCTL at 0.6 V with a source behind 1 Ohm instead of ``.ic``, so both temperatures are
plain operating points. On commit 5b00070 with that change, ``signoff sim signoff/bierate.toml lv_stress``
took 45 CPU s at ff_cold and 32 CPU s at ss_hot and printed the same figures as the CI run (1.268 and
1.262 V). The whole CI run was repeated after the change, on commit cf4d13c (same conditions). It took 44.5
minutes of wall time (2672 s) and 263.0 CPU minutes (user 15702.1 s, system 76.7 s), and every figure in
its report equals the first run's. Its runs cost about 20% more CPU each than the same runs in the first
(the tt lane's main transient 653 against 533 CPU s, the lane and ``blocks`` parts 5850 against 4688 s),
because other simulations ran on the machine beside it. A third whole run, ``time bash .ci/run`` on a fresh clone of commit b75c951 with no lock folder beside it (so signoff's lock check had nothing to compare), took 43.9 minutes of wall time and 256.2 CPU minutes (user 254.9, system 1.3) with the same verdicts and failing rows. All three runs miss the aim of 30 minutes and about 150
CPU minutes. On a machine with two cores they imply 110 to 130 minutes of wall time, at or above the
120-minute limit, so the CI run's cost stays open. The largest parts are the four lane runs, the ring
bench at ss_hot (gmin stepping from the tt nodesets) and its ten mismatch samples at tt, and the 48 pdcp
runs.

Cuts to the block benches
-------------------------

Every figure that a changed bench prints was compared with the old deck at tt and at the corner where
its row has the least margin, and every row of the bench was run at all four corners. The tolerance is
1 ps or 2% for a time and 2% for a voltage. ``vctl_step_mv`` and ``vctl_kick_mv`` are differences of
VCTL near 0.6 V, where the solver's own tolerance is about 0.6 mV, so they are held to 0.02 mV (2% of
the row's 1 mV).

.. list-table:: Changes and their cost
   :header-rows: 1

   * - Bench
     - Change
     - Time points and iterations
     - CPU per run, old and new (s)
   * - ``crossing``
     - maximum step 5 ps to 25 ps, because the PWL edges are breakpoints
     - 48038 to 9640 time points
     - 33.8 and 8.8 at tt, 30.4 and 7.2 at ff_cold
   * - ``pump``
     - maximum step 2 ps to 4 ps
     - 48522 to 26873 iterations at tt
     - 71.5 and 49.3 at tt, paired; 92.9 and 63.1 at ff_cold
   * - ``demux``
     - stop at 9.5 ns instead of 12 ns
     - 9463 to 7541 iterations at tt
     - 23.9 and 19.9 at tt, paired
   * - ``lv_stress``
     - at a corner that is already at 105 C, the corner's operating point is written for 105 C too
     - one whole-lane operating point instead of two at ss_hot
     - 74.9 and 30.5 at ss_hot

``demux`` still times at least five setups and five holds at every sampling latch at every corner.
In the old 12 ns runs at tt and ff_cold every setup and hold lay within 0.1 ps of those at the first
edges, so the shorter run finds the same worst edge. The crossing's samples sit 1.7 ns after its input edges, far from any
step. At tt the 4 ps step left ``vctl_step_mv`` as it was and moved the kick by 0.4%. A 6 ps step moved
``vctl_step_mv`` by 10% (0.0017 mV) for 13% less CPU, so the pump stays at 4 ps.

.. list-table:: Figures before and after
   :header-rows: 1

   * - Figure
     - tt, old
     - tt, new
     - Worst corner, old
     - Worst corner, new
   * - ``crossing_lone_zero_v`` (V)
     - 0.0000
     - -0.0000
     - 0.0000 (ff_cold)
     - 0.0000
   * - ``crossing_lone_one_v`` (V)
     - 1.2000
     - 1.2000
     - 1.2600 (ff_cold)
     - 1.2600
   * - ``vctl_step_mv``
     - 0.0172
     - 0.0172
     - 0.0448 (ss_hot)
     - 0.0455
   * - ``vctl_kick_mv``
     - 0.2494
     - 0.2484
     - 0.2149 (ss_hot)
     - 0.2144
   * - ``vctl_v`` (V)
     - 0.599981
     - 0.599981
     - 0.599954 (ss_hot)
     - 0.599953
   * - ``even_setup_ps``
     - 191.11
     - 191.11
     - 193.30 (ss_hot)
     - 193.30
   * - ``even_hold_ps``
     - 179.08
     - 179.08
     - 176.83 (ss_hot)
     - 176.83
   * - ``odd_setup_ps``
     - 191.50
     - 191.50
     - 193.84 (ss_hot)
     - 193.84
   * - ``odd_hold_ps``
     - 178.82
     - 178.82
     - 176.42 (ss_hot)
     - 176.42
   * - ``clock_to_data_ui``
     - 0.4600
     - 0.4610
     - 0.4719 (ss_hot)
     - 0.4724
   * - ``lv_vmax_v`` (V)
     -
     -
     - 1.2608 (ss_hot)
     - 1.2608

The pump's code currents come from operating points and did not change. ``lv_vmax_v`` is 1.2669 V at
ff_cold before and after. After the cuts the same benches cost 27 s (``crossing``), 228 s (``pump``),
127 s (``demux``) and 79 s (``lv_stress``) over their CI runs, which brings the benches from
``divpfd`` down to about 25 CPU minutes.

Benches left as they are
------------------------

``divpfd`` and ``des`` cost the most of the block benches, and both are set by the HBT model. A
maximum step of 7 ps stops ``demux`` at 0.8 ns and 8 ps stops it at 0.4 ns and ``divpfd`` at 0.8 ns,
each with a time step too small in an HBT of ``clk_buf`` or the second equaliser stage, and the gear method at 12 ps stops in the same
way, so the CML benches keep 5 or 6 ps and pay for their simulated time. ``divpfd`` runs three bands
of about 14 ns each (2 ns of start, then one DIVCLK period and the edges that close its count), and
cutting them to what the count needs saves about 5%. Writing only the vectors that it reads saved 3%
in a paired run. ``des`` must reach the third word after 4.5 ns (sampled at 15.7 to 16.0 ns), so its
17.5 ns can shrink by about 6% at most. ``ctle`` stays under 25 s a run.

Lane's own model run
--------------------

The lane command needs three things from the model before its transistor deck: the model's eye width
and sampling margin (for ``model_eye_width`` and ``model_margin``) and the pump code of the top band.
It used to run the whole ``blocks`` bench for them (every block, the logic's three lock runs and the
model's jitter transfer and tolerance), which the four ``blocks`` runs and the four reruns under
``pump_tail_ratio`` repeat. It now runs ``lane_model`` in ``benches/blocks.py``, which simulates:

* the front end, the loop filter and both pumps, as before, because the model reads them all
* the ring curve deck with the runs near the preset in band 2 only (``set presetbands`` in
  ``benches/ring_curve.sp``), so that bands 0 and 1 are measured at their two ends alone
* the detector bench at the top band's preset, as before

It then runs the model's ``eye`` command alone, at the logic's reset code of each band. The lane deck
holds band 2, where the logic sets ``ICP_BAND2``, and the lock run at 5.4 Gb/s ends in band 2 with the
same code.

The eye and margin read the front end, the filter, the pump current at the band's code, the detector,
the clock duty and the top band's curve, and nothing of bands 0 and 1 (``tests/test_lane_model.py``
checks this on the hand-written parameters). The model still parses every band's curve, which is why
bands 0 and 1 keep their ends. The ``blocks`` bench itself is unchanged and still measures every band
near its preset.

Both paths were run on the same circuits with the corner files of ``signoff sim signoff/bierate.toml
lane`` (the old path on commit 93f4af1, the new one on f988a57). Every parameter that the eye reads is
the same to the last digit, and so are the figures:

.. list-table:: Model figures of the lane command, old and new path
   :header-rows: 1

   * - Figure
     - tt, old
     - tt, new
     - ff_cold, old
     - ff_cold, new
   * - ``model_eye_width_ui``
     - 0.751878
     - 0.751878
     - 0.755431
     - 0.755431
   * - ``model_margin_mv``
     - 233.135
     - 233.135
     - 253.579
     - 253.579
   * - ``model_eye_height_mv``
     - 467.108
     - 467.108
     - 507.663
     - 507.663
   * - ``pump_code_r540``
     - 4
     - 4
     - 4
     - 4

The ring deck drops from 12 runs to 8, and from about 6330 time points at its maximum steps to 4190
(66%). On the loaded machine the lane's model run took 193 CPU s at tt and 198 s at ff_cold, against
269 and 356 s for the block part of the old lane runs, and the ring took 81 and 86 s of it against 141
and 205 s. The old runs had more load beside them, so the time points give the fairer ratio. The lock
runs and the model's jitter figures cost about 5 CPU s a run. The whole lane command of commit 9a4401e
at tt took 940 CPU s (185 s for its model run) against 1170 s before, and printed every lane figure of
the old run to the last digit, because the preset and step at tt did not change.

The model's ``Lane`` constructor (``model/cdr.cpp``) reads the curves of every band. If it read a band's
curve only where a command uses it, the lane could leave bands 0 and 1 out of its deck. Band 2 alone is
about 21% of the deck's time points, which would save about another 4 CPU minutes a CI run.

Step at ff_cold
---------------

The 3 ps step at ff_cold made that corner's lane run the costliest of the four. With today's circuits
a 4 ps step runs through, and so does 5 ps. The runs below use the same circuits and corner files. The
3 ps run is the lane command of commit 93f4af1. The first 4 ps run searched its own preset from the 3 ps
guess, and the 5 ps run took that run's preset, so that against it only the step differs. The last
column is the lane command of commit 9a4401e, which searched its preset from the new guess.

.. list-table:: Lane at ff_cold against its maximum step
   :header-rows: 1

   * - Figure
     - 3 ps
     - 4 ps
     - 5 ps, 4 ps preset
     - 4 ps, lane command
   * - Preset runs
     - 1
     - 3
     - none
     - 2
   * - Preset (VCTL, transmitter delay)
     - 0.49250 V, 101.3 ps
     - 0.49200 V, 107.0 ps
     - 0.49200 V, 107.0 ps
     - 0.49220 V, 98.8 ps
   * - Main transient time points
     - 13209
     - 9985
     - 8133
     - 9985
   * - ``lane_cpu_s`` (loaded machine)
     - 1303
     - 955
     - 820
     - 999
   * - ``errors`` of ``bits``
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
   * - ``eye_width_ui``
     - 0.7287
     - 0.7291
     - 0.7295
     - 0.7291
   * - ``eye_height_mv``
     - 521.7
     - 520.0
     - 520.3
     - 521.5
   * - ``sampling_margin_mv``
     - 260.8
     - 260.8
     - 260.7
     - 260.8
   * - ``clock_to_crossing_min_ui``
     - 0.2528
     - 0.2478
     - 0.2090
     - 0.2701
   * - ``duty_pct``
     - 49.55
     - 49.54
     - 49.46
     - 49.55
   * - ``energy_pj_per_bit``
     - 17.92
     - 17.92
     - 17.92
     - 17.92
   * - ``model_eye_width_error_pct``
     - 3.66
     -
     -
     - 3.61
   * - ``model_margin_error_pct``
     - -2.75
     -
     -
     - -2.75

At 4 ps the errors, eye width (within 0.002 UI), eye height, sampling margin, duty and energy (within
2%) stay where they were at 3 ps. The clock-to-crossing distance does not. A 3 ps run from the first
4 ps run's preset gave 0.2867 UI (eye width 0.7287 UI, eye height 518.7 mV, 1080 CPU s), so from one
preset the distance falls by 0.039 UI (7.2 ps) from 3 to 4 ps and again from 4 to 5 ps. The ring runs
about 480 ppm faster at each larger step, and the same VCTL then leaves the clock off its phase, which
the preset search takes out. With each step's own preset the distance was 0.2528 UI at 3 ps and 0.2478
and 0.2701 UI in the two 4 ps runs, whose presets both met the search's limits, so the search's own
spread is larger than the step's effect there. This misses the 1 ps tolerance in the comparison from
one preset, so ff_cold stays at 3 ps. The comparison with each step's own preset would have allowed
4 ps, but it measures the search's spread, not the step's effect.
5 ps was not run with its own preset. The main transient takes 76% of the time points of 3 ps, and so
does a preset run (2415 against 3189).

ff_cold now runs at 4 ps. The step changes the ring's frequency by about 480 ppm, which the preset search
takes out as it takes out any other offset of the ring, so the comparison that counts is each step with
its own preset, on the rows that the lane's figures are judged by. Two whole lane runs on the same
circuits (``signoff sim signoff/bierate.toml lane --corner ff_cold``, the model cut to band 2 and the
solvers of the section Solver, 3 ps with ``LANE_STEP_PS=3`` on a machine loaded with other simulations
and 4 ps on a quieter one) gave:

.. list-table:: Lane at ff_cold at 3 and 4 ps, each with its own preset
   :header-rows: 1

   * - Figure
     - 3 ps
     - 4 ps
   * - Preset runs, preset (VCTL, transmitter delay)
     - 1, 0.47100 V, 110.0 ps
     - 2, 0.47073 V, 115.1 ps
   * - ``errors`` of ``bits``
     - 0 of 127
     - 0 of 127
   * - ``eye_width_ui``
     - 0.728739
     - 0.729115
   * - ``eye_height_mv``
     - 521.323
     - 521.192
   * - ``sampling_margin_mv``
     - 260.829
     - 260.797
   * - ``duty_pct``
     - 50.945
     - 50.916
   * - ``energy_pj_per_bit``
     - 18.0554
     - 18.0554
   * - ``model_eye_width_error_pct``
     - 3.663
     - 3.609
   * - ``model_margin_error_pct``
     - -2.780
     - -2.768
   * - ``clock_to_crossing_min_ui`` (no row)
     - 0.3566
     - 0.3392
   * - ``lane_cpu_s``, ``total_cpu_s``
     - 2251, 2792 (loaded)
     - 1255, 1604

Every row's figure moved by less than 0.1 ps of eye width and 0.2 mV of eye height and margin. The
clock-to-crossing distance moved by 3.2 ps, less than the spread of the two 4 ps presets above (4.0 ps),
so it measures where the search stopped rather than the step. The 3 ps run's CPU times come from a loaded
machine. Against the quiet 3 ps main run of the section Cost of the lane bench now (1341 CPU s) the 4 ps
main run took 1255 s, and its two preset runs took 165 and 184 s against 541 s for the one loaded 3 ps
preset run, which comes to about 5 CPU minutes less a CI run.

The ring runs about 480 ppm faster at 4 ps than at 3 ps, so the old starting guess took three preset
runs. ``START`` in ``benches/lane.py`` was set again from the first lane runs on the balanced ring
with the duty corrector. Note that at ff_cold the ring error of
a preset run moves by about 350 ppm for a change of 3 uV in VCTL and 0.04 ps in the transmitter delay
(-48 ppm at the search's own last point, -394 ppm at the same point as rounded in ``START``), because
the pump moves VCTL during the run. The search there takes one or two runs.

Cost of a whole CI run
----------------------

The table gives each bench's runs in a CI run, its CPU time a run measured on this machine before and
after the cuts above, and its share of a quiet CI run. The runs were made on commit 93f4af1 (before) and
9a4401e (after) with ``/usr/bin/time -v signoff sim`` at ``-j 1``, while other simulations kept the load
average at 11 to 16 on 8 cores, so they run about 1.45 times the CPU time of a quiet machine (the
lane's main transient at tt took 769 CPU s against 533 s in the quiet CI run on dc6b694). The quiet
shares before the cuts come from the CI runs on dc6b694 (lane and ``blocks``) and the tables above, and
the ring and ``pdcp`` share is what remains of the 256 CPU minutes of the quiet CI run on b75c951. The
quiet shares after the cuts apply the measured ratios (66% of the ring deck's time points, 76% of the
ff_cold transient's) to the quiet runs.

.. list-table:: CPU time of a CI run before and after the cuts
   :header-rows: 1

   * - Bench
     - Runs per CI
     - CPU per run at tt, before and after (s)
     - CPU per run at the costliest corner, before and after (s)
     - CPU per CI, quiet, before and after (min)
   * - ``lane``
     - 4
     - 1170, 940
     - 1886, 1566 (ff_cold)
     - 63.5, 57.2
   * - ``blocks``
     - 8 (4 corners, 4 under ``pump_tail_ratio``)
     - 269 (the old lane's block part), unchanged
     - 356 at ff_cold, 345 at ss_hot on a quiet machine, unchanged
     - 26.4, 26.4
   * - ``ring``
     - 14 (4 corners, 10 samples at tt)
     - not measured
     - 998 (ss_hot)
     - about 138 for ``ring``, ``pdcp``, the build and the tests together, unchanged
   * - ``pdcp``
     - 48 (8 at the corners, 40 samples)
     - 101 (inside ``blocks``)
     - 104 (ff_cold, inside ``blocks``)
     -
   * - ``divpfd``
     - 4
     -
     - 244 (ff_cold)
     - 9.2
   * - ``des``
     - 2 (ss_hot, ff_cold)
     - not run at tt
     - 292 (ff_cold), 256 at ss_hot
     - 5.9
   * - ``pump``
     - 4
     -
     - 92 (ff_cold)
     - 3.8
   * - ``signoff/ring.toml``
     - one configuration
     -
     -
     - 3.0
   * - ``demux``
     - 4
     - 54
     - 62 (ff_cold)
     - 2.1
   * - ``ctle``
     - 4
     - 32
     - 33 (ff_cold)
     - 1.5
   * - ``lv_stress``
     - 2 (ss_hot, ff_cold)
     - not run at tt
     - 74 (ff_cold), 50 at ss_hot
     - 1.3
   * - ``crossing``
     - 4
     - 10.5
     - 10.7 (ff_cold)
     - 0.5
   * - ``pad``, ``channel``, ``logic_bench``, ``logic_reset``
     - 8, 1, 2, 1
     - 2.3 (``channel``), 12.6 (``logic_bench``), 5.9 (``logic_reset``)
     - 2.7 (``pad`` at ff_cold)
     - 0.5

The benches other than the lane were not changed, so only the lane's share moves. It falls by about 6
CPU minutes (3.3 from its model run, about 3 from the step at ff_cold with two preset runs), which
brings a quiet CI run from about 256 to about 250 CPU minutes. The starts that end the gmin stepping
of the ring curves at ss_hot would take about another 7 minutes off the ``blocks`` and lane runs.

Everything but ``ring`` and ``pdcp`` then comes to about 105 CPU minutes, so for a whole run near 150
the 14 ring runs and the 48 ``pdcp`` runs together must come to about 45 CPU minutes. For example,
``pdcp`` at 30 CPU s a run takes 24 minutes and also takes about 7 minutes off the detector part of the
``blocks`` and lane runs, which leaves about 28 minutes, or 2 CPU minutes a run, for the ring. With
``pdcp`` at 60 CPU s a run its 48 runs alone take 48 minutes, and the whole stays above 150 whatever the
ring costs.

Time limits
-----------

Each bench's ``minutes`` in ``signoff/bierate.toml`` is at least twice its slowest run on a quiet
machine, rounded up, and at least 1.25 times the slowest wall time seen on the loaded machine, with 2
minutes for the shortest benches. The ring's limit is set by ss_hot, whose operating points still fall
back to gmin stepping (998 CPU s and 19.9 minutes of wall time on the loaded machine, about 11.5 CPU
minutes on a quiet one). ``pdcp`` gets 5 minutes, twice the 142 CPU s that a detector ramp of 2.5 pump
lags would cost at the lowest code, against about 70 s a run now. ``logic_bench`` gets 5 minutes because the planted logic fault rebuilds its Verilator model.

================ ========= =================================================================
Bench            Minutes   Slowest run
================ ========= =================================================================
``lane``         35        about 15 CPU minutes at ss_hot and ff_cold on a quiet machine
``ring``         25        ss_hot, 19.9 minutes of wall time loaded
``blocks``       15        ss_hot, 345 CPU s quiet (gmin stepping in the ring curves)
``des``          7         ff_cold, 206 CPU s quiet, 5.5 minutes of wall time loaded
``divpfd``       7         ff_cold, 172 CPU s quiet, 4.9 minutes of wall time loaded
``pdcp``         5         see above
``logic_bench``  5         see above
``pump``         3         ff_cold, 63 CPU s quiet, 1.6 minutes of wall time loaded
others           2         under 1.5 minutes of wall time loaded
================ ========= =================================================================

You should set these again from the first CI run after the ring, ``pdcp`` and the starts change.

Divider bench at ff_hot_low
---------------------------

At the crossed corner ff_hot_low (ff, VDD 1.14 V, VCC 2.375 V, 105 C) the operating point of
``divpfd`` fails in the 2.7 and 5.4 Gb/s runs. ngspice reports that the HBT self-heating's
temperature limiting received a NaN in the first Newton iterations, and dynamic gmin, true gmin and
source stepping then all fail, the last with trouble in ``bias_gen``'s Q1. The 1.62 Gb/s run
converges. Which runs survive follows no single setting: the 1.62 Gb/s run fails as soon as either
its rate pins or its band's source resistance take another band's value, whatever its ring
frequency, and it still converges when run last. The operating point also failed with nodesets on
every node of the bias core and its VTERM and VCCL drivers, with ``.ic`` on the divider's outputs,
with ``rshunt=1e8`` and with ``noopiter``. With ``cml2cmos``, ``div_cmos`` and ``pfd`` taken out, the
2.7 Gb/s run converged, but taking out any one of them was not enough. Note that at ff_cold the 2.7
Gb/s run already needs source stepping after both gmin methods fail, so the CI corners sit close to
the same edge.

CI run with the corrector and the new pump codes
------------------------------------------------

The CI run on commit bdb3615 (``.ci/run`` on a clean clone with the lock beside it, empty home folder,
8 cores, nothing else running) is the one whose figures the README gives. Its lanes at tt, ss_cold and
ff_cold took 1 to 2 preset runs from the new starting guesses. The ring bench at ss_hot, the lane at
ss_hot and the blocks run's model at ff_cold were void (see ``signoff/pending``), so that run does not show
the cost of a complete run. The ring bench at ss_hot took about 40 minutes of wall time in the trial runs
before it, because every operating point there goes through gmin stepping, and the budget of about 150 CPU
minutes is still missed. The ring, pdcp and blocks runs at the hot corners are the largest parts left.

Lane with the duty corrector
----------------------------

In the CI run on commit bdb3615 the lane's main transient took 942 CPU s at tt, 2273 s at ss_cold and
1364 s at ff_cold, against 446 to 459, 596 and 824 to 898 s before the corrector and the degeneration of
``clk_buf`` went in. The largest part of the rise is the main run's operating point, which at ss_cold
took most of the run. The rest is the corrector's share of the transient and the machine.

The main deck of that run at tt (its ``lane.sp``, same preset) was run directly with ngspice to 12 ns
with ``rusage all``, as it is, without ``dcc``, and without ``dcc`` and the degeneration:

.. list-table:: Main deck at tt to 12 ns, loaded machine
   :header-rows: 1

   * - Deck
     - Operating point (iterations, CPU s)
     - Time points (accepted, rejected)
     - Transient iterations (a point)
     - Transient CPU (s)
   * - as in CI
     - 1472, 198
     - 2654, 15
     - 11767 (4.43)
     - 282
   * - without ``dcc``
     - 1350, 177
     - 2615, 0
     - 10184 (3.89)
     - 243
   * - without ``dcc`` and the degeneration
     - 1342, 170
     - 2619, 2
     - 10476 (4.00)
     - 254
   * - as in CI, with the start of the whole deck
     - 133, 17
     -
     -
     -

The time step is not the cause. The run at tt accepted 8172 points where the 5 ps maximum step alone
gives 7554, it rejected 15 in 12 ns, and no node of the corrector or of the degenerated emitters holds
the step down. Every transient iteration costs about 24 ms in all three decks. The corrector adds 14%
to the Newton iterations a point, because its sense pair switches fully at every clock edge, which is
what the circuit does, so that part stays. The degeneration adds nothing that the spread between runs
shows.

The operating point is the cause. The generated starts (``benches/start/lane_*.txt``) hold every node
of the preset deck, but the main deck adds the data crossings and the deserializer
(``benches/lane_words.sp``, 424 nodes), which had none. From there ngspice's first Newton iterations
hand the HBTs' temperature limiting a NaN, and the operating point falls back to dynamic gmin stepping,
whose iterations cost about 130 ms each. At tt that is about 190 CPU s a run. At ss_cold both gmin
methods fail and source stepping completes, which took 1454 CPU s of the loaded machine on its own, most
of that corner's 2273 s. The preset runs, whose decks the starts cover, converge directly.

``python3 benches/lane.py words CORNER RUN_FOLDER`` now solves the whole deck once at the corner's
``START`` and writes the nodes beyond the preset deck's start into ``benches/start/words/``, and the main
run adds them to its nodesets. Run it again, as ``lane.py start``, after a change to the circuits of the
lane. With it the operating point at tt takes 133 iterations and 17 CPU s and reaches the same point (the
detector and clock nodes within 1 uV).

What the model's eye reads
--------------------------

The lane's own model run (``lane_model`` in ``benches/blocks.py``) feeds the model's ``eye`` command,
which reads band 2 only: the front end, the loop filter, the phase pump's current at band 2's code, the
detector at that code (its curve, its gain against an ideal Hogge detector, its offset and its lag), the
clock duty and band 2's ring curve. It reads neither the frequency pump nor bands 0 and 1.

The model's ``Lane`` constructor (``model/cdr.cpp``) now reads a band's ring curve and detector curve
only where the parameters hold them. ``Lane::setup``, ``Lane::ring`` and ``Lane::detector`` throw for a
band without them, with a message that names the missing keys, so ``codes``, ``jtran``, ``jtol`` and
``all`` exit with 1 on such a file while ``eye`` runs. The ring curve deck takes the bands it measures
from its ``curvebands`` list, and ``lane_model`` lists band 2 alone, as it does for the runs near the
preset, and leaves the lower bands' detector curves (copies of band 2's) out of ``model_params.txt``.
The detector's gain, offset and lag still hold one value a band, and the frequency pump and the pump
codes stay, because the constructor still reads them and they cost about 10 CPU s together. The blocks
bench keeps every band.

You can check the cut against the model run of commit e1a87bd with the same headers and cells. Both
write the same ``model_params.txt`` apart from the lower bands, and band 2's runs give the same
frequencies to the printed digit.

.. list-table:: Lane's own model run before (e1a87bd) and after (4a46ca8)
   :header-rows: 1

   * - Figure
     - tt, e1a87bd
     - tt, 4a46ca8
     - ss_hot, e1a87bd
     - ss_hot, 4a46ca8
   * - ``model_eye_width_ui``
     - 0.751878
     - 0.751878
     - 0.713403
     - 0.713403
   * - ``model_margin_mv``
     - 233.135
     - 233.135
     - 208.409
     - 208.409
   * - ``vctl_preset_r540_v``
     - 0.552944
     - 0.552944
     - 0.674176
     - 0.674176
   * - ``duty_pct``
     - 49.8038
     - 49.8038
     - 49.8477
     - 49.8477
   * - Ring deck (CPU s)
     - 71.7
     - 41.8
     - 292.5
     - 163.9
   * - Detector at band 2's code (CPU s)
     - 149.8
     - 151.0
     - 160.4
     - 153.7
   * - Whole model run (CPU s)
     - 240
     - 219
     - 488
     - 353

The ring deck makes four runs in place of eight at both corners (both ends, the duty run and one
step towards the preset in band 2). The machine was loaded, so the times compare only roughly. At tt
the new run shared it with more jobs than the old one (its front end took 13.3 CPU s against 8.7 s), and
the two ss_hot runs ran side by side. At ss_hot each operating point still goes through gmin stepping,
so the cut saves about 130 CPU s there and about 30 s at tt. The detector run at band 2's code is now
the larger part of the model run at every corner.

The whole lane bench then ran once at tt on commit 334f483, on the loaded machine. It took 1266 CPU s,
of which the model run took 208 s (ring deck 43.5 s), the preset run 195 s and the main run 854 s. The
lane gave an eye width of 0.732505 UI and a sampling margin of 244.28 mV with no error in 127 bits, so
``model_eye_width_error_pct`` came to +2.64 and ``model_margin_error_pct`` to -4.56. The lane bench was
not run at the other corners.

The main run was then repeated with the start of the whole deck from each corner's preset of the CI run
(``LANE_PRESET``, run by ``lane.lane`` with that run's header and cells, commit d159f85), so that only
the start differs. The CI run was quiet and these ran on a loaded machine, so their CPU times compare
only roughly.

.. list-table:: Main run from the CI run's preset, CI run (bdb3615) and with the start of the whole deck
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt, new
     - ss_cold, CI
     - ss_cold, new
     - ff_cold, CI
     - ff_cold, new
   * - ``lane_cpu_s``
     - 942
     - 724
     - 2273
     - 711
     - 1364
     - 1341
   * - ``errors`` of ``bits``
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
   * - ``eye_width_ui``
     - 0.732503
     - 0.732503
     - 0.69595
     - 0.69595
     - 0.72871
     - 0.72871
   * - ``eye_height_mv``
     - 489.430
     - 489.432
     - 492.295
     - 492.316
     - 521.164
     - 521.189
   * - ``sampling_margin_mv``
     - 244.285
     - 244.286
     - 246.101
     - 246.100
     - 260.914
     - 260.912
   * - ``clock_to_crossing_min_ui``
     - 0.352403
     - 0.351950
     - 0.340362
     - 0.340691
     - 0.359902
     - 0.359562
   * - ``duty_pct``
     - 50.9909
     - 50.9904
     - 50.8829
     - 50.8829
     - 50.9342
     - 50.9341
   * - ``energy_pj_per_bit``
     - 14.9076
     - 14.9076
     - 12.4551
     - 12.4552
     - 18.0399
     - 18.0399

Every figure stays within the tolerances of the step study above. The clock-to-crossing distance moves
by 0.08 ps at most, because the deserializer now starts in another of its states. At ff_cold the CI
run's operating point had passed through dynamic gmin stepping quickly, so its cost is the transient
at 3 ps. The same operating point from the ``START`` guess took 1284 CPU s, so the cost of the fallback
depends on the preset as much as on the corner.

Tolerances do not bind the Newton iterations either. From the same start at tt, 6 ns of the main run
took 5259 transient iterations with the default vntol of 1 uV and 5224 with 10 uV, at 1352 accepted
points in both, so the small node voltages of the HBTs' thermal nodes and the logic do not hold the
iterations up.

Cost of the lane bench now
--------------------------

With the start of the whole deck the main run costs its transient alone. From the CI run on commit
bdb3615, and with the main runs above in place of its main runs, the whole lane bench comes to about:

========= ============== ============== ============== ============== ==================
Corner    Model run (s)  Presets (s)    Main, CI (s)   Main, new (s)  Whole, new (min)
========= ============== ============== ============== ============== ==================
tt        382            118 (1 run)    942            724            about 20
ss_cold   464            280 (2 runs)   2273           711            about 24
ff_cold   512            880 (3 runs)   1364           1341           about 45
========= ============== ============== ============== ============== ==================

This misses the aim of 12 CPU minutes at tt and 17 at the costliest corner. The main transient alone
takes about 12 CPU minutes at tt, because its 202 bits cost about 3.9 Newton iterations a point at the
5 ps step, each of about 24 ms. What is left:

* The detector runs of the model run (251 s at tt for two codes) fall to one code.
* Bands 0 and 1 in the ring deck (about two thirds of its 110 to 382 s) are now left out, with the model
  change above (see What the model's eye reads).
* At ff_cold the three preset runs at 3 ps (185, 249 and 446 s) cost more than the model run. A 4 ps
  step there cuts each run by a quarter, but moves the clock-to-crossing distance from one preset by
  7.2 ps (see Step at ff_cold above), so it needs the comparison with each step's own preset.
* KLU. Its singular-matrix warnings came from the gmin stepping of the operating point, which the start
  now avoids. With ``LANE_SOLVER=klu`` and the start, the main run from the CI run's preset took 522 CPU
  s at tt and 641 s at ss_cold with no warning, against 724 and 711 s for Sparse on the loaded machine
  (6 ns from one start at tt: 76.9 against 84.6 s, the same 5255 and 5259 iterations). Errors, eye width,
  duty and energy stayed as they were, the eye height and sampling margin within 0.03 mV and the
  clock-to-crossing distance within 0.1 ps (0.352071 and 0.340785 UI). At ff_cold it took 1045 CPU s
  against 1341 s, but the eye height moved by 0.58 mV (521.747 against 521.164 mV), outside the 0.5 mV
  of a cut, so KLU stays out for now. The preset runs still fall back to gmin stepping at ss_hot, where
  KLU warned, so KLU could only ever serve the main run, and ss_hot has not been run with it.

By the rule of the time limits above the lane bench needs 90 minutes, twice its slowest quiet run
(ff_cold, about 45 CPU minutes with three preset runs and about 38 with two), and ``dcc`` needs 6,
twice about 2.5 quiet minutes and 1.25 times the 4.1 minutes of wall time at ss_hot on the loaded
machine.

CI run on commit 318cf0c
------------------------

The whole ``.ci/run`` on a clean clone of commit 318cf0c (8 cores, nothing else running) gave the run
times below for the spec check, each the span of a run's files, so on 8 busy cores they stand for CPU
time only roughly. The planted faults then rerun ``blocks`` and the pad and logic benches.

================ ======= ================ =====================================
Bench            Runs    Sum (min)        Longest run (min)
================ ======= ================ =====================================
``lane``         4       123.6            44.5 (ff_cold, 3 ps, one preset run)
``pdcp``         48      46.4             1.5
``blocks``       4       35.3             12.1 (ss_hot)
``lv_stress``    2       33.6             17.7 (ff_cold, operating point fails)
``ring``         4       24.4             15.6 (ss_hot, 14 operating points by gmin stepping)
``dcc``          4       14.0             4.0
``divpfd``       4       11.7             4.1
``des``          2       9.3              5.0
``duty``         10      8.3              1.1
``pump``         4       7.9              2.1
others           23      8.4              1.3
================ ======= ================ =====================================

The spec check's runs add up to about 323 minutes, against about 394 in the CI run on commit bdb3615,
where ss_hot's lane and ring runs were void and cost less. That is still about twice the budget of 150
CPU minutes, so a 2-core machine would not finish inside 120 minutes. The largest parts left are the
lane at ff_cold (its main run at 3 ps), the hot corners' operating points (about 74 s each by gmin
stepping, 14 in the ring bench, 14 in the ring curve deck and one for each lane preset), and the
thin-oxide stress bench, whose failing operating points at 105 C run into ngspice's transient
operating point for most of 20 minutes before they give up.

Solver
------

ngspice's KLU solver runs the same decks as the default Sparse solver in less CPU time, but where an
operating point goes through gmin or source stepping it can take another path there and start the
transient elsewhere. Each deck below was run with both solvers by hand with ngspice, from the run
folders of ``signoff sim`` on commit e1a87bd, with the solver card as the only difference. The runs of a
pair followed each other on the shared machine, so their CPU times (user plus system) compare only to
about 20%.

Detector deck
~~~~~~~~~~~~~

``benches/pdcp.sp`` at the four corners (``--samples 0``), at tt for three mismatch samples at VCTL
0.35 V (``--samples 3``, fixed seeds), and as the ``blocks`` bench runs it at tt (VCTL 0.57 V, the top
band's preset read from the ring curve, at each band's pump code). The tolerances are 0.05 ps for the
offset, 1% for the gain and 2% for the lag. "Stepping" counts the operating point's gmin and source
stepping, and "Singular" the singular-matrix warnings, all of them inside completed stepping.

.. list-table:: ``pdcp`` with Sparse and KLU
   :header-rows: 1

   * - Run
     - offset_ps, Sparse / KLU
     - gain_ua_per_ui, Sparse / KLU
     - lag_ns, Sparse / KLU
     - Stepping, Singular (KLU)
     - CPU s, Sparse / KLU
   * - tt, VCTL 0.35 V
     - -0.575574 / -0.575563
     - 1.59585 / 1.59585
     - 2.07616 / 2.07616
     - gmin, 1
     - 59.4 / 54.3
   * - tt, VCTL 0.85 V
     - -0.403360 / -0.403359
     - 1.59661 / 1.59661
     - 1.99689 / 1.99689
     - gmin, 1
     - 61.6 / 54.6
   * - tt, sample 1
     - 1.33046 / 1.46145
     - 1.66227 / 1.65145
     - 2.04058 / 2.05392
     - gmin, 1
     - 69.5 / 49.7
   * - tt, sample 2
     - -1.06679 / -1.07071
     - 1.59342 / 1.59290
     - 2.10931 / 2.10828
     - gmin, 2
     - 52.6 / 51.5
   * - tt, sample 3
     - -8.14338 / -7.77584
     - 1.61967 / 1.64859
     - 1.99936 / 2.00358
     - gmin, then source stepping with Sparse; gmin with KLU, 0
     - 76.5 / 53.5
   * - tt, ``blocks``, 5.4 Gb/s with the ramp
     - -0.488387 / -0.488387
     - 1.59547 / 1.59547
     - 2.02423 / 2.02423
     - gmin, 1
     - 148.0 / 134.8
   * - tt, ``blocks``, 2.7 Gb/s
     - -0.146692 / -0.146692
     - 2.32197 / 2.32197
     - 2.36405 / 2.36405
     - gmin, 1
     - 74.9 / 59.0
   * - ss_hot, VCTL 0.35 V
     - -0.471252 / -0.471254
     - 1.63844 / 1.63844
     - 2.37009 / 2.37010
     - gmin, 0
     - 72.7 / 57.9
   * - ss_hot, VCTL 0.85 V
     - -0.279350 / -0.279405
     - 1.62866 / 1.62865
     - 2.26695 / 2.26694
     - gmin, 0
     - 72.8 / 39.8
   * - ss_cold, VCTL 0.35 V
     - -0.615415 / -0.615415
     - 1.17556 / 1.17556
     - 2.11280 / 2.11280
     - none, 0
     - 80.3 / 74.5
   * - ss_cold, VCTL 0.85 V
     - -0.400321 / -0.400321
     - 1.17444 / 1.17444
     - 2.02747 / 2.02747
     - none, 0
     - 80.4 / 65.6
   * - ff_cold, VCTL 0.35 V
     - -0.655606 / -0.655606
     - 1.48134 / 1.48134
     - 1.99362 / 1.99362
     - none, 0
     - 69.7 / 67.3
   * - ff_cold, VCTL 0.85 V
     - -0.422588 / -0.422588
     - 1.47976 / 1.47976
     - 1.92721 / 1.92721
     - none, 0
     - 81.8 / 73.3

At -40 C the operating point converges from the generated start by plain Newton steps, and KLU gives
every figure to six digits. At 27 C and 105 C the HBT self-heating receives a NaN in the first
iteration and the operating point goes through stepping with either solver. Without mismatch KLU then
lands on the same start, but in mismatch samples 1 and 3 it moved the offset by 0.13 and 0.37 ps and
sample 3's gain by 1.8%, outside the tolerances. The difference comes from the start: in sample 1 the
second hold's net current agrees within 0.01%, while the first hold's last window differs by 2%. Note
that sample 3 also depends on the path within Sparse, which there needed source stepping after both
gmin methods failed.

The deck therefore selects KLU in its control section at -40 C only (``if $temp < 0``, after the
``reset`` that picks the corner's start), that is at ss_cold and ff_cold and at the crossed corners
ss_cold_high and ff_cold_slowrc, which were not run. ``signoff sim signoff/bierate.toml pdcp --corner
ss_cold,tt --samples 0`` with the change printed "Using KLU" and the same figures at ss_cold, and
"Using SPARSE 1.3" and the same figures at tt. ss_hot met every check here but stays on Sparse,
because its operating point goes through the same stepping as tt, where the samples moved, and the
ring curve deck had trouble with KLU at 105 C.

KLU saved 2 to 15 CPU s of 70 to 82 s a run at the cold corners, about 10%. A CI run makes 4 ``pdcp``
runs at -40 C, and the ``blocks`` and lane benches about 14 more of the same deck there, so the cut is
worth about 2 CPU minutes a CI run.

Lane
~~~~

The lane bench sets the solver for every deck of a corner, the preset runs as well as the main run,
so a corner gets KLU only where both give Sparse's figures. At ss_hot the lane ran through ``signoff
sim`` with Sparse, and its last preset deck and its main deck were run again with KLU. At tt and
ss_cold the lane ran with ``LANE_SOLVER=klu``, and its last preset deck and its main deck were run
again with Sparse. Each pair thus starts from one preset.

.. list-table:: Last preset run with Sparse and KLU
   :header-rows: 1

   * - Corner
     - Ring (ppm), Sparse / KLU
     - Pump offset (mV), Sparse / KLU
     - Duty (%), Sparse / KLU
     - Operating point with KLU
     - CPU s, Sparse / KLU
   * - tt
     - -92.91 / -93.00
     - 0.0376 / 0.0375
     - 50.991 / 50.991
     - plain Newton steps, as Sparse
     - 114 / 61
   * - ss_hot
     - +19.45 / -91.50
     - -0.0183 / -0.0749
     - 50.803 / 50.800
     - dynamic gmin failed after a singular matrix, true gmin completed
     - 389 / 221
   * - ss_cold
     - +13.42 / +14.87
     - 0.0339 / 0.0319
     - 50.877 / 50.876
     - plain Newton steps, as Sparse
     - 163 / 116

.. list-table:: Main run with Sparse and KLU, from one preset
   :header-rows: 1

   * - Figure
     - tt, Sparse
     - tt, KLU
     - ss_hot, Sparse
     - ss_hot, KLU
     - ss_cold, Sparse
     - ss_cold, KLU
   * - ``lane_cpu_s``
     - 766
     - 583
     - 1269
     - 750
     - 878
     - 755
   * - ``errors`` of ``bits``
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0 of 127
   * - ``eye_width_ui``
     - 0.732505
     - 0.732505
     - 0.707627
     - 0.707627
     - 0.696014
     - 0.696014
   * - ``eye_height_mv``
     - 489.406
     - 489.406
     - 446.941
     - 446.928
     - 492.218
     - 492.227
   * - ``sampling_margin_mv``
     - 244.283
     - 244.283
     - 218.704
     - 218.671
     - 246.148
     - 246.148
   * - ``clock_to_crossing_min_ui``
     - 0.357235
     - 0.357220
     - 0.261396
     - 0.261152
     - 0.316133
     - 0.316287
   * - ``duty_pct``
     - 50.9936
     - 50.9935
     - 50.8023
     - 50.8024
     - 50.8778
     - 50.8779
   * - ``energy_pj_per_bit``
     - 14.9230
     - 14.9230
     - 12.4048
     - 12.4048
     - 12.4658
     - 12.4658
   * - ``vctl_drift_mv``
     - 0.746502
     - 0.746466
     - 0.914329
     - 0.913685
     - 0.406255
     - 0.406519

At tt and ss_cold both decks converge by plain Newton steps with either solver, and KLU moved no
figure of the main run by more than 0.01 mV or 0.03 ps. At ss_hot the main run agreed as closely, with
a singular matrix at ``ringn`` inside its completed gmin stepping, but the preset deck with KLU failed
dynamic gmin stepping, reached another start through true gmin stepping and ran the ring 111 ppm
slower, which changes the preset that the main run starts from. The ss_cold run with
``LANE_SOLVER=klu`` took two preset runs, and its ``blocks`` part ran the detector deck with KLU at
-40 C and gave the same offset, gain, lag and curve as Sparse (the curve's current within 1e-7 uA). No
log of these lane runs holds a line that voids a run by the bench's log check.

.. list-table:: Solver at each corner
   :header-rows: 1

   * - Corner
     - ``pdcp`` deck
     - Lane, preset and main runs
   * - tt
     - Sparse (mismatch samples moved)
     - KLU
   * - ss_hot
     - Sparse (stepping, as at tt)
     - Sparse (preset moved)
   * - ss_cold
     - KLU
     - KLU
   * - ff_cold
     - KLU
     - Sparse (eye height moved by 0.58 mV in an earlier study, not run again)

``CORNER_SOLVER`` in ``benches/lane.py`` holds the lane's choice, and ``LANE_SOLVER`` still overrides
it. The choice also reaches ``lane.py start`` and ``lane.py words``, whose generated starts were not
written again. With KLU the lane's main run cost 24% less CPU at tt and 14% less at ss_cold in these
pairs, and its preset runs 30 to 45% less, so a CI run saves about 7 CPU minutes there. KLU would save
about 40% of ss_hot's main run, but only if the preset runs kept Sparse, which the bench's one setting
for every deck does not allow.

CI run on commit bd7ecdc
------------------------

Since the CI run on commit 318cf0c these cuts went in, each checked against the old figures in its own
section:

* The planted pump fault reruns the ``blocks`` bench at tt only, through the project's row
  ``jtol_r540_100m_tt``, which holds the specification's limit there. The row ``jtol_r540_100m`` still
  holds it at every corner.
* The thin-oxide stress bench turns ngspice's transient operating point off, so a failing operating
  point ends the run in about 80 CPU s instead of 12 to 17 minutes (``doc/notes/lane.rst``, attempt 3).
* The lane's own model run measures band 2 alone (What the model's eye reads).
* The corrector bench starts from generated nodesets below 105 C (``doc/notes/dcc.rst``, Run time).
* KLU serves the lane at tt and ss_cold and the detector deck at -40 C (Solver).
* The lane runs at 4 ps at ff_cold (Step at ff_cold).

The whole ``.ci/run`` on a clean clone of commit bd7ecdc (8 cores, empty home folder, the lock beside it,
nothing else running) took 48.4 minutes of wall time (2905 s) and 291.5 CPU minutes (user 290m21s, system
1m10s), against 67.3 and 360.4 on commit 318cf0c. Its spec check took 2273 s and the planted faults 376 s
(2672 and 1128 s before). Every figure of a row is that of the run on commit 318cf0c, or moved by less than
a cut's tolerance. A second whole run on commit 9e1b573, whose benches and circuits are those of bd7ecdc,
took 39.3 minutes and 237.3 CPU minutes (user 236m25s, system 0m56s) under the same conditions, with the
same presets and every figure the same. Its lane main runs took 555 to 1051 CPU s against 633 to 1228 s,
so the machine alone moves a whole run's CPU time by about a fifth. The run spans of the spec check were:

================ ======= ================ =====================================
Bench            Runs    Sum (min)        Longest run (min)
================ ======= ================ =====================================
``lane``         4       105.2            37.7 (ss_hot, three preset runs)
``pdcp``         48      49.1             1.5
``blocks``       4       33.3             12.0 (ss_hot)
``ring``         4       29.2             17.9 (ss_hot)
``divpfd``       4       12.4             4.4
``dcc``          4       11.3             4.2 (ss_hot)
``duty``         10      10.8             1.5
``pump``         4       8.2              2.2
``des``          2       8.1              4.3
``lv_stress``    2       2.5              1.3
others           26      8.0              1.3
================ ======= ================ =====================================

The spans add up to about 278 minutes against about 323 before. The lane runs took these CPU times, from
their ``command.log``:

========= ======================== ============== ================ =================
Corner    Model run (ring, pdcp)   Preset runs    Main run         Solver, step
========= ======================== ============== ================ =================
tt        36, 138 s                1, 98 s        633 s            KLU, 5 ps
ss_hot    151, 146 s               3, 909 s       998 s            Sparse, 5 ps
ss_cold   45, 145 s                2, 244 s       779 s            KLU, 5 ps
ff_cold   53, 152 s                2, 361 s       1228 s           Sparse, 4 ps
========= ======================== ============== ================ =================

This still misses the budget of about 150 CPU minutes by a factor of about two, so a machine with two
cores would need about 2.4 hours, and CI's cost stays open. What is left, largest first:

* The lane's main runs (about 61 CPU minutes) cost what their 202 bits cost at 3 to 5 Newton iterations a
  time point. Only fewer bits or a coarser step would cut them further, and both are at the limits shown
  in the sections above.
* The 48 ``pdcp`` runs and the detector runs of ``blocks`` and the lane (about 60 runs of 40 to 150 CPU s).
  At 27 C and 105 C the deck's operating point goes through gmin stepping, because its divider sits
  balanced at the operating point. Holding the divider's outputs decided by ``.ic`` through the operating
  point made it converge in 134 iterations against 1298 at tt (1.2 against 5.8 s), but at 105 C it
  slowed it (46 against 19 s). It also changes the state the divider starts from, and the worst mismatch
  sample's offset depends on the path its operating point takes (see Solver), so it was not taken
  without a new run of all 40 samples. For the same reason ``start_points.py pdcp`` no longer writes a
  start: on the circuits of commit e1a87bd, unchanged since, every corner it tried failed its check, with ``ck2qp`` and ``ck2qn`` out of
  their held state after the third pass, so ``benches/start/pdcp_nodesets.sp`` keeps its older blocks.
* The hot corners' operating points, which go through gmin stepping from any start (the ring bench's
  thirteen runs at ss_hot took 17.9 minutes, the ``blocks`` run at ss_hot 712 CPU s against 404 to 451 s
  at the others). Plain Newton steps fail there even from a deck's own solution. On the ring deck at
  ss_hot, dynamic gmin stepping failed with ``itl2=200`` and with ``gminfactor`` 3 or 100, and spice3 gmin
  stepping and source stepping alone failed, so the default stepping stays.
* Preset runs. ``START`` in ``benches/lane.py`` and the corrector's starting level lag the searches of
  this CI run at ss_hot, ss_cold and ff_cold, which cost four more preset runs (about 15
  CPU minutes). Taking their last presets (0.67331 V, 128.9 ps, -0.3378 V at ss_hot; 0.61599 V, 114.7 ps,
  -0.3376 V at ss_cold; 0.47073 V, 115.1 ps at ff_cold) needs the lane's starts written again
  (``lane.py start`` and ``lane.py words``).

Every run of this CI run stayed under half of its bench's ``minutes`` in ``signoff/bierate.toml`` on 8
busy cores (the lane at ss_hot took 37.7 of 100, the ring at ss_hot 17.9 of 60, ``blocks`` at ss_hot 12.0
of 30), except ``pump``, whose run at ss_hot took 2.2 of its 4 minutes. Its limit is now 5 minutes. The
table in Time limits above predates these benches' current limits.
