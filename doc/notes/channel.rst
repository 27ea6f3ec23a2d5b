Channel, pads and bench transmitter
===================================

Channel model
-------------

The channel stands for board trace, connector and a short cable. Each side is an RLGC ladder of
16 sections that holds the loss, followed by a lossless T line (``TD=1n``, ``rel=10``) that holds
the delay. The two sides are uncoupled and referenced to node 0, so the differential loss equals
the loss of one 50 ohm side. The elements are ideal because the channel is a board model, not part
of the IP. Pads are not in the channel. Their 200 fF a side is in ``rx_pad``.

Every section has a series resistance (2 ohm in all), a series inductance and six parallel R-L
pairs in series for the skin effect. Every shunt has a capacitance and six series R-C branches to
ground for the dielectric loss. The pairs are fitted to a resistance and internal reactance that
rise as the square root of frequency, and the branches to a conductance that rises linearly, both
from 10 MHz to 30 GHz with poles from 3 MHz to 100 GHz. The ladder keeps 100 ps of its own
inductance and capacitance so that its impedance stays near 50 ohm. The generator then scales both
losses together, skin and dielectric in a 45 to 55 ratio of their matched-line estimates at
2.7 GHz, until the ladder has exactly 14.0 dB of loss at 2.7 GHz.

If you need a different channel, edit ``channel/make_channel.py`` and run it again. It prints the
loss at a few frequencies and writes ``channel/channel.sp``. Never edit the netlist by hand.

.. code-block:: sh

   python3 channel/make_channel.py
   python3 channel/plot_loss.py

``plot_loss.py`` runs ngspice on the netlist and writes ``doc/channel_loss.png``.

.. image:: ../channel_loss.png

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

   ================================= ============
   Figure                            Value
   ================================= ============
   Loss at 10 MHz                    0.48 dB
   Loss at 1 GHz                     7.2 dB
   Loss at 2.7 GHz (``loss_db``)     14.00 dB
   Loss at 5.4 GHz                   22.1 dB
   Loss at 10 GHz                    38.4 dB
   Return loss, worst (650 MHz)      11.4 dB
   Group delay at 2.7 GHz            1.22 ns
   Pulse peak, 1 V differential bit  206 mV
   ================================= ============

The bench ``benches/channel.sp`` prints ``loss_db`` from an AC analysis with 50 ohm source and
load a side. Because the elements are ideal, it gives the same figure at every corner.

The pulse test (``tests/test_channel.py``) drives one 185.19 ps bit with 20 ps edges through an
ngspice transient and compares it with the inverse FFT of the channel's AC response, sampled every
50 MHz from 0 to 100 GHz (a 20 ns window). The peak must agree within 3% and the RMS error from
0.5 to 5 ns must stay under 2% of the peak. The model agrees within 0.07% on both. The same test
holds the loss at 2.7 GHz to 13.5 to 14.5 dB and checks that the loss rises at every point from
10 MHz to 10 GHz. It needs ngspice on the path and ``SPICE_USERINIT_DIR`` pointing at the folder
with the project's ``.spiceinit``, and it fails if either is missing.

Note that the single-bit response has a long skin-effect tail. Its post-cursors add up to more
than its main cursor, so the eye at the pads is closed without the CTLE.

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

A ladder of 12 sections put 41.6 dB at 10 GHz against 38.4 dB with 16. The dielectric branches add
capacitance to every shunt, which moves the cut-off of a 12-section ladder down to about 24 GHz, so
the loss above 5 GHz depended on the section count. The model uses 16 sections, which agree with 12
within 0.4 dB at 5.4 GHz.

The generator fits the skin and dielectric branches with an unconstrained least-squares solve and
stops if any element comes out non-positive. A non-negative solver from SciPy was tried first, but
SciPy is missing from the EDA Python (``$PYTHON_EXE``). With every element positive, both solves give the same
values.
