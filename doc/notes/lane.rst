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

Run time
   A lane run cost about 25 CPU seconds per nanosecond, four times the plan's estimate of one CPU second
   a bit. About 60% of the matrix load time is the PSP models of the CMOS deserializer. The VCTL search
   therefore runs without the data crossings and the deserializer, which do not load the ring.
