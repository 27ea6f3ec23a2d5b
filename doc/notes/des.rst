Deserializer and CMOS clocks
============================

The four demultiplexed streams leave the CML domain through ``cml2cmos`` and
enter four ``des_1to5`` shift registers, which give 20 bits on WCLK. A fifth
``cml2cmos`` carries CK2I into the CMOS domain, where it clocks the shift
registers and ``div_cmos``. Every flop is the ``tspc_dff`` true single-phase
clocked flip-flop on 1.2 V lv devices.

Clock edges
-----------

``demux_cml`` changes QA and QB together on the rising edge of its CK2
(CK2P above CK2N). The even demultiplexer runs on CK2I and the odd one on
CK2Q, a quarter period later, so all four streams are valid together from
the odd launch to the next even launch (see *bierate architecture*, section
Clocks).

You connect the clock ``cml2cmos`` with its inputs crossed (INP to CK2IN,
INN to CK2IP). Its output CK2 then rises on the falling edge of CK2I, the
edge opposite the demultiplexers' launch edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Edge
   * - Demultiplexer outputs change
     - CK2I rising (even), CK2Q rising (odd)
   * - Shift register shifts
     - CMOS CK2 rising, which is CK2I falling
   * - Divide-by-5 and divide-by-3 count
     - CMOS CK2 falling, which is CK2I rising
   * - Parallel register loads
     - WCLK rising, half a CK2 period after a shift edge plus the divider delay

The shift edge follows the even launch by half a CK2 period plus the extra
delay of the clock path (the heavier CK2 net and the local buffer in
``des_1to5``, about 0.1 ns at tt). This puts it near the middle of the
common valid window, which is about 0.55 ns wide.

Bit order
---------

Q4 holds the oldest bit of a stream and Q0 the newest. In serial order a
word is read as Q4 of every stream before Q3, and within one Q position the
streams follow the serial phase. The testbench finds each stream's serial
offset, and at every corner the streams sit on four consecutive serial
positions in this order:

.. list-table::
   :header-rows: 1

   * - Serial position in a group of four
     - Demultiplexer output
     - Bench net
   * - 0 (oldest)
     - even, QB
     - ``d1``
   * - 1
     - odd, QB
     - ``d3``
   * - 2
     - even, QA
     - ``d0``
   * - 3 (newest)
     - odd, QA
     - ``d2``

Where a group of four starts within the 20-bit word depends on the state
in which ``div_cmos`` powers up, so the logic must find the word alignment.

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

Testbench
---------

``benches/des.sp`` holds both ``demux_cml``, the five ``cml2cmos``, the four
``des_1to5`` and ``div_cmos`` at RATE 10. Bench sources give CK2I and CK2Q
(185 ps apart) and the even and odd 2.7 Gb/s streams of one PRBS7 at
5.4 Gb/s, each through 200 ohm with 30 ps edges. The supplies ramp from zero
in 1 ns and the run starts without an operating point, because the dynamic
TSPC nodes leave the DC solution without a unique answer. The ramp also
shows that ``div_cmos`` starts from its power-up state.

The timing figures are the separation between a signal's transition and the
clock edges at the flop pins, the worst over every transition after 8.5 ns.
The shift figures time each D pin against ``ck_shift`` of its
``des_1to5``, and the load figures time each shift register output against
``ck_load``. They do not subtract the flop's own setup and hold time.
``bits_wrong`` compares five loaded words of every stream (100 bits in all)
with the pattern at that stream's best serial offset, and it adds a full
word count when two streams share a serial phase. Only bits sent after
4.5 ns are compared, once the supplies and the bias have settled. Any
failed measurement adds 1000 to ``bits_wrong`` and sets every timing figure
to -1e12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - shift_setup_ps
     - 235
     - 266
     - 206
   * - shift_hold_ps
     - 291
     - 248
     - 324
   * - load_setup_ps
     - 511
     - 569
     - 472
   * - load_hold_ps
     - 186
     - 115
     - 236
   * - bits_wrong
     - 0
     - 0
     - 0

A run costs 180 to 225 CPU seconds at one corner, almost all of it in the
transient. The four streams land in the same serial order at all three
corners.

Power at tt, per instance, from the testbench (IBIAS current not included):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - cml2cmos, data
     - 0.89
   * - cml2cmos, clock
     - 1.05
   * - des_1to5
     - 0.27
   * - div_cmos
     - 0.27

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
the testbench now compares only bits sent after 4.5 ns.

In the testbench, the operating point did not converge with the TSPC nodes,
even with a node shunt, so the bench ramps the supplies and starts from
zero. With the first buffers the parallel-load hold was 134 ps at tt, in a
run with a stand-in demultiplexer. Larger drivers for the divider's clock,
WCLK and the load clock give 186 ps at tt with ``demux_cml``.

Not covered
-----------

The testbench was not run at ss_cold. The flop's own setup and hold times
were not characterized, so the timing figures are separations at the pins.
The 1.62 and 2.7 Gb/s rates were not run through the bench. The parallel
load hold (115 ps at ss_hot) is below the 0.15 ns that the plan expects.
