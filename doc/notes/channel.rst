Channel, pads and bench transmitter
===================================

Channel model
-------------

The channel stands for a short cable, a connector and a board trace, in that order from the
transmitter. Each side is built from three parts:

.. table:: Parts of one side, transmitter first

   =========== ===================================================== ========================== =======
   Part        Model                                                 Loss at 2.7 GHz            Delay
   =========== ===================================================== ========================== =======
   cable       10-section RLGC ladder of 50 ps, then a lossless line 5.99 dB, mostly skin       0.50 ns
   connector   0.1 pF, 0.6 nH in series, 0.5 pF (cable side first)   0.10 dB                    20 ps
   board trace 10-section RLGC ladder of 50 ps, then a lossless line 8.20 dB, mostly dielectric 0.60 ns
   =========== ===================================================== ========================== =======

Every ladder section has a series resistance, a series inductance and six parallel R-L pairs in
series for the skin effect. Every shunt has a capacitance and six series R-C branches to ground for
the dielectric loss. The pairs are fitted to a resistance and internal reactance that rise as the
square root of frequency, and the branches to a conductance that rises linearly, both from 10 MHz
to 30 GHz with poles from 3 MHz to 100 GHz. Each ladder keeps 50 ps of inductance and capacitance
so that its impedance stays near 50 ohm, and a lossless T line (``rel=10``) behind it holds the
rest of the part's delay. The two sides are uncoupled and referenced to node 0, so the differential
loss equals the loss of one 50 ohm side. The elements are ideal because the channel is a board
model, not part of the IP. Pads are not in the channel. Their 200 fF a side is in ``rx_pad``.

The cable's loss is 80% skin and the trace's 30% skin in the matched-line estimate (DC resistance
0.5 and 1.5 ohm a side). Taken alone in 50 ohm, the cable's skin pairs give 3.9 dB and its
dielectric branches 1.4 dB at 2.7 GHz, and the trace's 2.0 dB and 4.4 dB. The generator splits the
loss 45 to 55 between cable and trace and scales every loss by one factor until the whole chain,
connector included, has exactly 14.0 dB at 2.7 GHz. It computes the loss from the chain matrices of
the same rounded elements that it writes.

If you need a different channel, edit ``channel/make_channel.py`` and run ``make channel``. It
prints the loss at a few frequencies and of each part, and writes ``channel/channel.sp``. Never edit
the netlist by hand, because CI checks that the file equals what the generator writes.

.. code-block:: sh

   make channel
   make plots

``make plots`` runs ngspice on the netlist and writes ``doc/channel_loss.png`` (insertion and
return loss, with the connector alone) and ``doc/channel_pulse.png`` (one bit through the channel
and its reflection at the transmitter).

.. image:: ../channel_loss.png

.. image:: ../channel_pulse.png

.. table:: Channel subcircuit ``channel``

   ====== =========================================
   Port   Function
   ====== =========================================
   INP    positive input, from the transmitter
   INN    negative input
   OUTP   positive output, to ``rx_pad`` PADP
   OUTN   negative output, to ``rx_pad`` PADN
   ====== =========================================

.. table:: Channel figures from ngspice, 50 ohm ports

   ============================================ =================
   Figure                                       Value
   ============================================ =================
   Loss at 10 MHz                               0.62 dB
   Loss at 1 GHz                                8.24 dB
   Loss at 2.7 GHz (``loss_db``)                14.00 dB
   Loss at 5.4 GHz                              22.5 dB
   Loss at 10 GHz                               37.0 dB
   Return loss at the transmitter, 2.7 GHz      20.3 dB
   Return loss at the transmitter, worst        8.4 dB (560 MHz)
   Return loss of the connector alone, 2.7 GHz  16.4 dB
   Connector echo of one bit at the transmitter -9.4 mV (1.38 ns)
   Group delay at 2.7 GHz                       1.26 ns
   Pulse peak, 1 V differential bit             196 mV
   ============================================ =================

The bench ``benches/channel.sp`` prints ``loss_db`` from an AC analysis with 50 ohm source and
load a side. Because the elements are ideal, it gives the same figure at every corner.

The tests in ``tests/test_channel.py`` need ngspice on the path and ``SPICE_USERINIT_DIR`` pointing
at the folder with the project's ``.spiceinit``, and fail if either is missing. They check:

- the loss at 2.7 GHz (13.5 to 14.5 dB) and that it rises at every point from 10 MHz to 10 GHz,
- one 185.19 ps bit with 20 ps edges through an ngspice transient against the inverse FFT of the
  channel's AC response, sampled every 50 MHz from 0 to 100 GHz (peak within 3%, RMS error from
  0.5 to 5 ns under 2% of the peak, measured 0.11% on both),
- the netlist's S21 and S11 from ngspice against the generator's chain model (within 2e-3),
- the connector's reflection against the closed form of a lone shunt capacitance,
- that the cable's skin loss is more than twice its dielectric loss, and the trace the reverse.

Note that the single-bit response has a long skin-effect tail. Its post-cursors add up to more
than its main cursor, so the eye at the pads is closed without the CTLE.

Each ladder holds its part's whole loss in 50 ps, so it reflects where a real line spreads the same
loss over its length and the reflections mostly cancel. The cable's ladder, with its large skin
resistance and internal inductance, gives the largest echo (about +100 mV of a 500 mV incident bit
at the transmitter) and sets the worst return loss at 560 MHz. The trace's ladder, mostly
dielectric, reflects with the opposite sign just behind the connector, and the connector's own echo
(-9 mV, seen through the cable's loss twice) is found as the difference from a run without it. The
bench transmitter's 50 ohm absorbs the cable's echo. The trace's echo reaches the pads only after a
second reflection at the pad capacitance and two passes through the trace, which leaves less than
1% of the bit by estimate.

Pads and termination
--------------------

Each side of ``rx_pad`` carries the kit's ``diodevdd_2kv`` and ``diodevss_2kv`` clamps (VDD pin
on VCC), a ``cap_cmim`` of 10.1 um square to VSS for the pad itself, and an ``rppd`` of
w = 10 um and l = 1.66 um to VTERM. The kit's bondpad model is empty, so the MIM stands for the
pad. The clamps, termination and feed add about 55 fF and the MIM about 155 fF at tt. INP and INN
are the pad nodes after an ``rsil`` of about 2.7 ohm (w = 6 um, l = 1 um), which also stands for
the route to the CTLE, with a 5 fF estimated wire load.

.. table:: Subcircuit ``rx_pad``

   ====== ==============================================
   Port   Function
   ====== ==============================================
   PADP   positive pad, from the channel
   PADN   negative pad
   INP    positive input to the CTLE
   INN    negative input to the CTLE
   VTERM  termination voltage, VCC - 0.55 V from bias_gen
   VCC    2.5 V supply, clamp cathodes
   VSS    ground
   ====== ==============================================

``benches/pad.sp`` feeds VTERM from an ideal source at ``{vcc}-0.55`` and pushes an AC current
into each pad. It prints ``c_pad_ff`` as the imaginary part of the pad admittance at 2.7 GHz over
omega, so the termination's conductance drops out, and ``r_term_ohm`` as the inverse of the real
part at 1 MHz. Each figure is the worse of the two sides (the smaller capacitance, and the
resistance farther from 50 ohm).

.. table:: ``benches/pad.sp`` results

   ======== =========== =============
   Corner   c_pad_ff    r_term_ohm
   ======== =========== =============
   tt       209.1       50.11
   ss_hot   226.8       54.64
   ss_cold  223.3       54.41
   ff_cold  191.1       45.87
   ======== =========== =============

The specification holds the capacitance to at least 200 fF at tt only, and the termination to
42.5 to 57.5 ohm at every corner. The capacitance falls below 200 fF at ff_cold because the MIM
and the clamps follow their corners.

Bench transmitter and PRBS
--------------------------

``benches/lanelib/prbs.py`` gives PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1). The seed is
the state before the first bit, with bit 0 as the most recent bit, and every new bit is the XOR of
the bits 6 and 7 (or 28 and 31) places back. From the all-ones seed PRBS7 starts
``0000001000001100``.

``benches/lanelib/transmitter.py`` writes the bench transmitter as ngspice lines:

.. code-block:: python

   text, centres = transmitter_lines(prbs7(159), 185.19e-12, 0.5e-9, "chp", "chn")

Each side is a PWL source of +-0.4 V open circuit behind 50 ohm, which is 800 mVppd across a
100 ohm differential load. Both sides sit at 0 V, the differential mean, up to the start time, so
the 100 nF coupling capacitors store only the common mode at the operating point. Bit k runs from
the start time plus k UI to the start time plus k + 1 UI, between zero crossings. Every edge is a
50 ps linear ramp centred on its bit boundary, which is 30 ps from 20 to 80%. The first edge leaves
the mean at the start time with the same slope. The function returns the bit-centre times at the
source, and raises ``ValueError`` for an empty bit list, a UI that is not positive or shorter than
the ramp, a negative start time, or a bit that is not 0 or 1.

Design notes
------------

The first termination (rppd w = 10 um, l = 2 um) measured 58.9 ohm at tt. The rppd heads add
about 3.5 ohm each at 10 um width, on top of the sheet resistance. The length was cut to 1.66 um,
which gives 50.1 ohm and keeps every corner inside 42.5 to 57.5 ohm.

The first pad MIM of 10.4 um square gave 218.6 fF at tt, above the 205 to 215 fF aim. It was
sized against the clamps' junction capacitance alone (about 47 fF) and left out the termination,
the feed, the wire load and the MIM's own fringe. Without the MIM the side measures 54.5 fF, and a
10.1 um square brings it to 209.1 fF.

The single ladder of the first model held the loss of trace, connector and cable in one part and
had no connector. Its generator also estimated the skin loss with an extra factor of 1/sqrt(2), so
the stated 45 to 55 split of skin and dielectric loss was in fact about 37 to 63. The model now has
a ladder for the cable and one for the trace, each with its own split, and the estimates use
R/(2 Z0) and G Z0/2.

The first connector (0.15 pF, 1.0 nH, 0.3 pF) was close to a 47 ohm line of 20 ps and reflected
only -31.5 dB at 2.7 GHz, which nothing could see behind the ladders' echoes. A larger footprint
capacitance on the board side (0.5 pF) and a shorter pin (0.6 nH) give 16.4 dB of return loss at
2.7 GHz and a visible echo.

With two ladders of 50 ps, 10 sections a ladder agree with 24 within 0.25 dB at 5.4 GHz and
1.5 dB at 10 GHz, so the model uses 10. Putting 150 ps instead of 50 ps of delay in each ladder
raised the worst return loss only from 8.7 to 9.5 dB, because the echo sits at 560 MHz where even
150 ps is short, so the ladders keep 50 ps.

The generator fits the skin and dielectric branches with an unconstrained least-squares solve and
stops if any element comes out non-positive. A non-negative solver from SciPy was tried first, but
SciPy is missing from the EDA Python (``$PYTHON_EXE``). With every element positive, both solves give the same
values.
