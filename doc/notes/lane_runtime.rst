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
Maximum step                5 ps, 3 ps at ff_cold
Solver                      Sparse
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
why ff_cold runs at 3 ps.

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
