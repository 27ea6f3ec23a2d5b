Deserializer and CMOS clocks
============================

The two demultiplexers split the detector's even and odd streams into four streams at a quarter of
the bit rate. These leave the CML domain through ``cml2cmos`` and enter four ``des_1to5`` shift
registers, which give 20 bits on WCLK. A fifth ``cml2cmos`` carries CK2Q into the CMOS domain, where
it clocks the shift registers and ``div_cmos``. Every flop is the ``tspc_dff`` true single-phase
clocked flip-flop on 1.2 V lv devices.

Clock edges
-----------

In ``pd_hogge`` the even stream Q0 changes after the falling edge of CK and the odd stream Q1 after
the rising edge. In ``div_cml2`` the master's output CK2Q changes after the rising edge of CK and the
slave's output CK2I after the falling edge, so CK2I lags CK2Q by one UI. Each demultiplexer is clocked
by the phase that changes on the other CK edge, which puts both of its sampling edges in the middle
of its stream's bits.

``demux_cml`` samples its input on both CK2 edges (latch A1 closes on the rising edge, B1 on the
falling edge) and changes QA and QB together after the rising edge of its CK2 (CK2P above CK2N).

.. list-table::
   :header-rows: 1

   * - Event
     - Edge
   * - Q0 (even) changes
     - CK falling
   * - Q1 (odd) changes
     - CK rising
   * - Even demultiplexer samples Q0
     - CK2Q rising (A) and falling (B)
   * - Odd demultiplexer samples Q1
     - CK2I rising (A) and falling (B)
   * - Even outputs change
     - CK2Q rising
   * - Odd outputs change, one UI later
     - CK2I rising
   * - Shift registers shift
     - CMOS CK2 rising, which is CK2Q falling
   * - Divide-by-5 and divide-by-3 count
     - CMOS CK2 falling, which is CK2Q rising
   * - Parallel registers load
     - WCLK rising, half a CK2 period after a shift edge plus the divider delay

You connect the clock ``cml2cmos`` with its inputs crossed (INP to CK2QN, INN to CK2QP), so its
output CK2 rises on the falling edge of CK2Q. All four streams are valid together from the odd
launch to the next even launch, about three UI of the four-UI CK2 period. The CK2Q falling edge lies
two UI after the even launch and one after the odd launch. The clock crossing and the local buffer
in ``des_1to5`` delay it slightly more than a data crossing delays its stream, which leaves the
shift edge near the middle of that window (the shift setup and hold below differ by 43 ps at tt).

Bit order
---------

Q4 holds the oldest bit of a stream and Q0 the newest. In serial order a word is read as Q4 of every
stream before Q3, and within one Q position the streams follow the serial phase. The testbench
finds each stream's serial offset, and at every corner run the streams sit on four consecutive
serial positions in this order:

.. list-table::
   :header-rows: 1

   * - Serial position in a group of four
     - Demultiplexer output
     - DES bits, Q4 to Q0
   * - 0 (oldest)
     - even, QB
     - 14 to 10
   * - 1
     - odd, QB
     - 19 to 15
   * - 2
     - even, QA
     - 4 to 0
   * - 3 (newest)
     - odd, QA
     - 9 to 5

A word in serial order, oldest first, is therefore DES 14, 19, 4, 9, 13, 18, 3, 8, 12, 17, 2, 7,
11, 16, 1, 6, 10, 15, 0, 5. Where a group of four starts within the 20-bit word depends on the
state in which ``div_cmos`` powers up, so the logic must find the word alignment.

cml2cmos
--------

Each input drives an npn emitter follower, then a rppd drop with a cap_cmim
across it into an lv NMOS sink. The drop moves the signal into the range of
an lv NMOS pair. A fixed drop can't hold that range, because the follower
outputs move from 1.38 to 1.64 V over corners. The sink current therefore
comes from a half-scale replica of one side. The replica's base sits at the
input common mode (two 21 kOhm rppd from INP and INN), and it ends in a
diode-connected NMOS that the sinks mirror. The pair's common mode then
follows an NMOS gate-source voltage (0.86 to 1.00 V over corners).

Two mirror-loaded pairs of opposite sense drive two inverters, which a weak
cross-coupled pair ties together. A single mirror-loaded pair delays one
edge by its mirror, and the tie averages the two edges.

The circuit is DC-coupled, so a run of 31 equal bits passes unchanged. The
cap_cmim across each drop only speeds up the edges. The same sizing serves
all five instances. The output inverter (6 um / 3 um) drives the CK2 net of
the clock instance, which carries four ``des_1to5`` clock inputs, the
``div_cmos`` input and 10 fF of estimated wire. Each ``des_1to5`` buffers its
own 25 TSPC clock pins.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty cycle at 1.35 GHz (%)
     - Delay (ps)
   * - tt
     - 50.6
     - 316
   * - ss_hot
     - 50.7
     - 389
   * - ff_cold
     - 50.6
     - 277
   * - ss_cold
     - 46.5
     - 389

These come from a scratch testbench with a 200 ohm source, 30 ps edges and a
60 fF load. Every lv device stays below 1.26 V in steady state (the sink
drains reach at most about 1.1 V at ss_hot). During the testbench's 1 ns
supply ramp, the sink drains follow the emitter followers toward 1.6 V for
a few nanoseconds until the replica diode has settled. A real supply ramps
far slower, but no slow ramp was simulated.

tspc_dff and des_1to5
---------------------

``tspc_dff`` is the nine-transistor positive-edge TSPC flop with an output
inverter. Its output stage is kept weaker than its evaluate stage to limit
the dip on the internal node just after the edge. Its internal nodes are
dynamic, so the clock must keep running while data matter.

``des_1to5`` holds five shift flops on ``ck_shift`` and five load flops on
``ck_load``, each clock with its own two-inverter buffer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - D
     - in
     - stream from a data ``cml2cmos``
   * - CK2
     - in
     - CMOS CK2, shifts on the rising edge
   * - WCLK
     - in
     - loads the parallel register on the rising edge
   * - Q4 to Q0
     - out
     - oldest to newest bit
   * - VDD, VSS
     - supply
     -

div_cmos
--------

The divide-by-5 is a three-flop shift register whose first flop takes the
NOR of the other two. It runs through 000, 100, 110, 011, 001, and every
other state enters that cycle within two clocks, so it needs no reset. WCLK
is high for two of five CK2 periods. The divide-by-3 uses the same NOR
feedback on two flops. RCLK toggles on every WCLK rising edge.

.. list-table::
   :header-rows: 1

   * - RATE1, RATE0
     - Rate
     - DIVCLK
   * - 00
     - 1.62 Gb/s
     - CK2 / 3
   * - 01
     - 2.7 Gb/s
     - WCLK
   * - 10
     - 5.4 Gb/s
     - RCLK
   * - 11
     - not used
     - RCLK

A scratch run at ss_hot, started from a 1 ns supply ramp with an ideal CK2,
gave DIVCLK periods of 3.00, 5.00 and 10.00 CK2 periods for RATE 00, 01
and 10.

Testbenches
-----------

``benches/demux.sp`` and ``benches/des.sp`` share ``benches/des_front.sp``, which holds the lane's
second equaliser stage, ``pd_hogge`` with ``cp_hogge`` behind it, ``clk_buf``, ``div_cml2``, both
``demux_cml`` and the five ``cml2cmos``, connected as in the lane. Two bench sources stand in for the
blocks in front:

- The ring is a 2.7 GHz sine of 5.2% of VCC a side around 94% of VCC, behind 610 ohm. A ring run
  with the lane's clock loads gave a sine of 5.3% of VCC a side at tt and 4.7% at ss_hot (76 to 79
  ps from 20 to 80%), and its output sits behind a 513 ohm rppd load and about 100 ohm of band
  switch.
- The first equaliser stage is a PRBS7 from the all-ones seed at 5.4 Gb/s, 0.2 V a side with 40 ps
  edges, behind its 67 ohm loads. The edges are placed so that the data crosses at the detector
  midway between CK edges, where the phase loop holds it. The benches print the data crossing's
  distance from the nearest CK edge (``clock_to_data_ui``, 0.44 to 0.47 UI) and fail below 0.3 UI.

Bias currents are 100 uA sources into each block, the pump is enabled at code 1 with VCTL held at
0.6 V, and the operating point is solved with ``rshunt=1e8`` as in the lane.

``demux.sp`` loads the crossings' outputs with estimated pin and wire capacitance and runs 9.5 ns at
a 5 ps maximum step. For each sampling latch (A1 and B1 of each demultiplexer) it takes every close
after 2 ns, where the latch's own clock after its emitter followers falls through zero, and prints
the setup (last change of the stream at the latch's data pins within one CK2 period before the
close) and the hold (first change within one period after it), worst over the closes. Because the
clock is read inside the latch, a demultiplexer wired to the wrong CK2 phase shows in the figures.
A sampler with fewer than four changes on either side fails the run. A 2 ps step moved the figures
by at most 0.3 ps.

``des.sp`` adds the four ``des_1to5``, ``div_cmos`` at RATE 10 and the logic's pin loads, and runs
17.5 ns. Besides the demultiplexer figures, it times every stream at the shift flops' D pins against
``ck_shift`` of its ``des_1to5`` and every shift register output against ``ck_load``, after 3.5 ns.
The figures do not subtract the flop's own setup and hold time. ``bits_wrong`` compares three loaded
words of every stream (60 bits, sent after about 2.5 ns) with the pattern at that stream's best
serial offset, and adds 100 when two streams share a serial phase. The bench prints the DES bits in
serial order. Any failed measurement adds 1000 to ``bits_wrong`` and sets every timing figure to
-1e12.

.. list-table:: Demultiplexer sampling, ``benches/demux.sp``, ps
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - even A setup / hold
     - 191.1 / 179.1
     - 193.3 / 176.8
     - 191.3 / 179.0
     - 189.5 / 180.8
   * - even B setup / hold
     - 191.2 / 179.1
     - 193.4 / 176.9
     - 191.3 / 179.1
     - 189.4 / 180.8
   * - odd A setup / hold
     - 191.5 / 178.9
     - 193.8 / 176.4
     - 191.7 / 178.6
     - 189.8 / 180.5
   * - odd B setup / hold
     - 191.5 / 178.8
     - 193.9 / 176.4
     - 191.7 / 178.6
     - 189.9 / 180.5

The rows hold the worst setup and the worst hold of each demultiplexer to at least 46 ps, a quarter
of a UI, at every corner. That leaves room for the latch's own setup and hold, which the figures do
not subtract, and for the duty cycle error (3%, 11 ps on a CK edge) and the detector's offset. Each
latch closes within 9 ps of the middle of its stream's bit, because Q0 and CK2Q (or Q1 and CK2I)
are launched by opposite CK edges through latches of nearly equal delay. Setup and hold add up to
one CK period at every corner, and the streams' data-dependent jitter is below 1 ps.

The ``des_*`` rows hold at ss_hot and ff_cold, and the table below adds tt and ss_cold.

.. list-table:: Deserializer timing, ``benches/des.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``shift_setup_ps``
     - 244
     - 280
     - 291
     - 215
   * - ``shift_hold_ps``
     - 287
     - 248
     - 221
     - 317
   * - ``load_setup_ps``
     - 522
     - 584
     - 539
     - 480
   * - ``load_hold_ps``
     - 177
     - 99
     - 143
     - 230
   * - ``bits_wrong``
     - 0
     - 0
     - 0
     - 0

The four streams land in the same serial order at every corner run. A run of ``demux.sp`` costs
about 20 to 40 CPU seconds and a run of ``des.sp`` 150 to 206, almost all of it in the transient (see the
cost table in the runtime note).

Power at tt, per instance, from ``des.sp`` (IBIAS current not included):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - demux_cml
     - 5.4
   * - cml2cmos, data
     - 0.89
   * - cml2cmos, clock
     - 1.05
   * - des_1to5
     - 0.28
   * - div_cmos
     - 0.26

Failures met while designing
----------------------------

An hv PMOS pair behind the rppd drop steered only about 70% of its tail with
a 0.25 V swing, because the hv devices have a low transconductance for
their current and their gate capacitance took 40% of the swing through the
speed-up capacitor. The duty cycle fell to 28 to 42%. The pair was replaced
by the replica-biased lv NMOS pair.

Folding the pair's currents through NMOS and PMOS mirrors skewed the duty
cycle to 15 to 34%, because a mirror diode that turns fully off recovers
slowly. An npn pair with hv PMOS diode loads saturated at ss_cold, where the
hv PMOS needs about 1.3 V. Both were dropped.

A fixed I R drop could not keep the lv pair's common mode inside its window
at every corner. The replica of one side fixed this. The first replica put
the pair 0.1 V below the replica diode, because a 0.5 um wide replica
device and one long resistor did not match the sinks and the drop
resistors. The replica now uses 0.5 um fingers in every mirror device and
two copies of the drop resistor.

A single mirror-loaded pair spread the duty cycle over 6 to 9% between
corners. The second pair of opposite sense with the cross-coupled tie cut the
spread to about 4%.

The first replica filter (54 fF, with sinks 3 um long) made the bias settle
in about 10 ns after power-up. Shorter sinks and a 13 fF filter speed this
up. Even so, two bits sent in the first 2 ns came out wrong at ss_hot, so
the first testbench compared only bits sent after 4.5 ns.

In the first testbench, the operating point did not converge with the TSPC nodes, even with a
node shunt, so that bench ramped the supplies and started from zero. The new testbenches solve it
with ``rshunt=1e8``, as the lane does. With the first buffers the
parallel-load hold was 134 ps at tt, in a run with a stand-in demultiplexer. Larger drivers for the
divider's clock, WCLK and the load clock gave 186 ps at tt with ``demux_cml``.

The first testbench placed ideal even and odd streams 185 ps from the CK2I edges, with CK2Q lagging
CK2I. In the lane the even stream changes with CK2I and CK2Q leads it by one UI, so that bench
could not see that each demultiplexer sampled its own stream's transitions (the design review's
finding L1), and it timed the shift hold against the wrong stream. The even demultiplexer now runs
on CK2Q and the odd one on CK2I, and both testbenches take every clock and data phase from the
lane's own detector, divider and demultiplexers.

The first run of the new testbench timed the data at the detector only 0.34 UI from the nearest CK
edge, because ``clk_buf`` (21 to 28 ps) and the equaliser stage delay the clock and the data by
different amounts. The data source's edges were moved 28.6 ps later, which gives 0.44 to 0.47 UI.

In the same run the first loaded word held bits that were sent while the divider and the
demultiplexers started, and 9 of 60 bits were wrong. The testbench now samples words from 4.5 ns
and finds every bit right.

The first sampler timing read CK2Q and CK2I at the divider's outputs, whichever phase each
demultiplexer was wired to, so a run with the two phases swapped back gave the same figures. The
timing now reads the clock inside each sampling latch. With the phases swapped it gives 5.0 ps
(even) and 6.8 ps (odd) of setup at tt, against 191 ps as wired.

``signoff`` voids a run in which a measure finds nothing, and the timing loops end on exactly such
a measure. The loop measures are listed in each bench's ``may_fail``, and a loop that times too few
edges or transitions fails the run itself.

At a 2 ps maximum step the whole chain cost 335 CPU seconds for 17 ns at tt. A 5 ps step costs
about half as much and moved the demultiplexer figures by at most 0.3 ps, so both testbenches use
5 ps.

Not covered
-----------

The flop's own setup and hold times were not characterized, so the timing figures are separations
at the pins. The 1.62 and 2.7 Gb/s rates were not run through the testbenches. The ring stand-in
keeps one swing at every corner, 5.2% of VCC a side, which is 11% above the ring's swing at
ss_hot. A run at ss_hot with the ring's own swing (223 mV peak, differential) moved the sampler
figures by less than 0.1 ps, because ``clk_buf`` restores the swing. The parallel-load hold (99 ps at ss_hot) is below the 0.15 ns that the plan expects. It
follows from the divide-by-5's clock-to-output and WCLK's buffers, which the new front end does not
touch, and the first testbench measured 115 ps there.
