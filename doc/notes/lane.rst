Lane assembly
=============

The lane bench (``benches/lane.py``) writes ngspice decks from ``benches/lane_netlist.sp`` (pads,
equaliser, detector, pumps, filter, ring, clock path, clock crossing and word clocks) and
``benches/lane_words.sp`` (data crossings and deserializer). It first runs the clock path alone, with
the phase pump off and VCTL held by ``.ic`` on the loop filter, and searches VCTL by the secant
method until the ring runs within 100 ppm of half the bit rate. From the last of these runs it takes
the phase of the clock edges and of the data crossings at the detector input, and delays the
transmitter so that the data crossings fall midway between clock edges. The whole lane then runs with
the phase pump on, from the same VCTL and the same ring start.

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

Too few data crossings to align
   The first bits of the seeded PRBS7 hold runs of six equal bits, so a 3.5 ns window at the detector
   held only five crossings. The alignment now reads from 2.0 ns and needs four crossings, which the
   circular mean of the crossing phases serves.

Operating point at ss_cold and ff_cold
   The whole lane's operating point failed at ff_cold, and at ss_cold ngspice fell back to a transient
   operating point that ignored the ``.ic`` on VCTL, so the ring ran 39% fast and every bit was wrong.
   The lane decks now carry ``.option rshunt=1e8``, PD_EN rises at 0.3 ns as the logic raises it at
   handover (with the pump on, the operating point fails at ss_cold), and the lane bench fails any run
   whose VCTL does not start at its preset.

Deserializer supply ramped after the operating point
   A 1.2 ns ramp of the deserializer's VDD after the operating point was tried to help convergence. With
   it every corner gave 59 to 64 wrong bits of 153 while the eye at the detector stayed open (0.74 to
   0.77 UI). The ramp was taken out, and tt still gave 64 wrong bits of 153 (commit 434fdb2). Commit e17ff98 gave
   none at tt and ss_hot, so the cause lies in the later changes to the lane decks and is not found yet.

Bit order
   The first run at tt counted 40 wrong bits of 153 with a clean eye. Each stream alone matched the
   PRBS7 with no error, so the four streams' serial order was wrong in the bench. Within each shift
   stage the order is odd B, even B, odd A, even A, and the lane bench and the datasheet use it.

Run time
   A lane run cost about 25 CPU seconds per nanosecond, four times the plan's estimate of one CPU second
   a bit. About 60% of the matrix load time is the PSP models of the CMOS deserializer. The VCTL search
   therefore runs without the data crossings and the deserializer, which do not load the ring.
