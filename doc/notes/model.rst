Lane model
==========

The lane model in ``model/`` is one C++17 library of the channel, the equaliser and the clock and data
recovery. Every number in it comes from block simulations at one corner, which the blocks bench
(``benches/blocks.py``) runs and writes into a parameter file. The model gives the eye and sampling margin
at the detector input, jitter transfer, jitter tolerance and, through ``LaneLoop``, the frequency
acquisition that the logic bench closes ``rx_logic`` around.

Build it with ``make model``, which leaves ``build/model/bierate_model`` (the command line),
``build/model/libbierate_model.a`` and ``build/model/model_tests``. ``make test`` runs the unit tests
through ``tests/test_model.py``. Run the command line as::

    build/model/bierate_model PARAMS eye|jtran|jtol|all|codes

It prints figures as ``name = number`` on standard output and its progress on standard error.

Equations
---------

Pads
   The bench transmitter's open-circuit differential voltage (+-0.8 V a bit, 50 ps linear edges) drives the
   pad response, which is linear. The model samples the AC table on a 1 ps grid over 131 ns, tapers it
   with a raised cosine over the top fifth of the table, and takes the inverse FFT of the response to a
   unit ramp. The pad voltage is the sum of that ramp response over the transmitter's edges.

Equaliser stages
   Each stage is an emitter-degenerated pair in large signal, stepped at 1 ps. With the bridge current u as
   a fraction of the tail current,

   .. math::

      u = \tanh\frac{v_{in} - v_e}{V_s}, \qquad
      \tau_z \frac{dv_e}{dt} = x V_s u - v_e, \qquad
      \tau_l \frac{dv_{out}}{dt} = L u - v_{out}

   where :math:`x = \tau_z/\tau_p - 1`, :math:`V_s = L / (G (1 + x))` and L is the stage's swing limit. In
   small signal this is :math:`G (1 + s\tau_z) / ((1 + s\tau_p)(1 + s\tau_l))`, whose four values are fitted
   to the stage's AC response below 20 GHz. The second stage's output is the detector input. A stage that
   has been switched through a long run holds its emitter capacitor at :math:`x V_s`, not at the larger
   value that a linear stage would reach, so its next crossing comes later. That is what narrows the eye.

Detector and pump
   Each data transition hands the charge :math:`q = 2 I k\,d(e - e_0)` to the pump at the next clock edge,
   where e is the clock edge's time after the transition less half a UI, wrapped into +-UI/2, I is the pump's
   reference current at the code used, :math:`e_0` the detector offset and k the measured detector gain over
   an ideal Hogge detector. The shape d is the detector bench's net current against clock phase, divided by
   its slope at its own zero, so d(e) = e near lock. Only the branch of the curve that holds that zero is kept,
   up to where the current changes sign, and d continues with unit slope past its ends. The pump releases each packet into VCTL through its
   output pole, as the current :math:`(q/\tau_p)\,e^{-t/\tau_p}`, where :math:`\tau_p` is the pump's lag.
   Every band has its own k, :math:`e_0`, :math:`\tau_p` and d, measured at that band's pump code.

Filter
   R in series with C1, with C2 across them. The model keeps the total charge, the voltage across R and the
   charge still held by the pump's pole, which gives exact steps for a constant current, a charge packet and
   the pump's decaying current.

Ring
   The CK frequency is the ring bench's curve of the selected band, interpolated in VCTL and held at its
   end values outside the table, where the steering in ``vco_bias`` saturates. CK is high for ``duty_pct``
   of each period, and each CK edge samples one bit.

The linear loop that the time-domain runs are checked against is

.. math::

   H(s) = \frac{G(s)}{1 + G(s)}, \qquad G(s) = \frac{4 I k \rho K_{vco} Z(s)}{s\,(1 + s \tau_p)}

with :math:`\rho` the transitions per bit (64/127 for PRBS7), :math:`K_{vco}` the ring's gain in CK hertz
per volt at the band's target, and Z the filter's impedance.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition in the model
   * - ``model_eye_width_ui``
     - widest gap between the 0 V crossings of the detector input over the 127 counted bits (PRBS7, seed 0x55,
       after 32 settling bits at 5.4 Gb/s), folded on the transmitter's bit clock
   * - ``model_margin_mv``
     - smallest magnitude of the detector input at the recovered clock's edges in the same window. The clock
       starts as the lane bench aligns it (data crossings midway between edges, from 2.0 to 6.5 ns) and
       the phase loop runs from there, with the corner's offset and duty
   * - ``jtran_bw_RATE_mhz``, ``jtran_peak_RATE_db``
     - -3 dB frequency and peak of the clock's timing over the data's, from time-domain runs with 0.02 UIpp of
       sinusoidal jitter on PRBS7 at the detector, less a run without jitter. Ten frequencies a decade from
       0.3 to 300 MHz, then seven bisections of the -3 dB point. ``jtran_linear_*`` gives the linear
       model beside it
   * - ``jtol_20m_RATE_ui``, ``jtol_100m_RATE_ui``
     - largest sinusoidal jitter (UIpp, searched to 2 UIpp) at which the estimated error rate stays at or below
       1e-9, worst of the four sign combinations of offset and duty error

The error rate is an estimate. Each bit of a 2 us window (after 3 us of settling) adds
:math:`Q(d_l/\sigma) + Q(d_r/\sigma)`, where :math:`d_l` and :math:`d_r` are the times from the transitions
either side of the bit to its sampling clock edge, and :math:`\sigma` = 0.02 UI rms of Gaussian random
jitter. The rate is the mean over the window. The offset is the larger of 10 ps and the measured offset, the
duty error the larger of 3% and the measured error. The crossings come from the PRBS7 eye of the channel and
equaliser at that rate. Amplitude noise is not modelled, because ngspice's devices are silent in transient.

Parameters
----------

The blocks bench writes ``$SIGNOFF_DIR/model_params.txt``, one ``key = value [value ...]`` a line. Tables
that go together have the same length.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Key
     - Unit
     - Meaning and source
   * - ``corner``
     -
     - corner name
   * - ``ac_freq_hz``
     - Hz
     - frequencies of the front end's AC run, 10 MHz to 40 GHz in 4000 steps
   * - ``pad_re``, ``pad_im``
     -
     - differential pad voltage over the transmitter's open-circuit differential source, with channel, pads,
       equaliser and detector loaded as in the lane
   * - ``ctle1_re``, ``ctle1_im``
     -
     - first equaliser output over pad voltage
   * - ``ctle2_re``, ``ctle2_im``
     -
     - detector input over first equaliser output
   * - ``ctle1_limit_mv``, ``ctle_limit_mv``
     - mV
     - half the swing of the first equaliser's output and of the detector input between the ends of a DC
       sweep to 1.5 times the transmitter's level
   * - ``ctleN_gain``, ``ctleN_zero_hz``, ``ctleN_pole_hz``, ``ctleN_load_hz``
     - , Hz
     - each stage's DC gain, degeneration zero and pole and load pole, fitted to ``ctleN_re`` and
       ``ctleN_im`` below 20 GHz (the fit must hold within 8%)
   * - ``pd_code``
     -
     - the pump code at which each band's detector figures were taken, the logic's reset code of the band
       (1.62, 2.7 and 5.4 Gb/s)
   * - ``pd_rNNN_phase_ps``, ``pd_rNNN_current_ua``
     - ps, uA
     - detector and pump net current into VCTL against clock phase from the eye centre (``benches/pdcp.sp``
       at the band's code)
   * - ``pd_offset_ps``
     - ps
     - the detector bench's phase offset at each band's code, clock late when positive
   * - ``pd_gain``
     -
     - the detector bench's slope over the ideal 2I times its transitions per bit, at each band's code and the
       bench's pattern (read from ``benches/pdcp.sp``)
   * - ``pd_lag_ns``
     - ns
     - the pump's output time constant at each band's code (``lag_ns`` of ``benches/pdcp.sp``)
   * - ``icp_ua``
     - uA
     - the phase pump's reference current I for codes 0 to 7, from operating points with the pump's output
       held at 0.6 V
   * - ``icp_code``
     -
     - the code at 1.62, 2.7 and 5.4 Gb/s with which the logic ended its lock run on the model (its reset
       values in ``rtl/rx_regs.sv`` when the lock runner is not built). One value serves every rate
   * - ``ifreq_ua``
     - uA
     - frequency pump current, the mean of up and down at VCTL = 0.6 V
   * - ``filter_r_ohm``, ``filter_c1_f``, ``filter_c2_f``
     - ohm, F
     - ``loop_filter`` fitted to its admittance from 10 kHz to 1 GHz
   * - ``ring_rNNN_vctl_v``, ``ring_rNNN_hz``
     - V, Hz
     - ring frequency (CK) against VCTL for each band (``benches/ring_curve.sp``)
   * - ``duty_pct``
     - %
     - CK duty cycle at the detector (``benches/ring_curve.sp``)

The reader fails with the file and key on a missing key, a value that is not a finite number, a table
shorter than its partners, a falling ring or detector curve, a code past the table, a detector figure that
is not given for each of the three bands, or a lag that is not positive.

Frequency acquisition
---------------------

``LaneLoop`` (``model/loop.h``) runs ring, dividers, phase-frequency detector, both pumps, filter and data in
continuous time, with an event at each CK edge, data boundary, REFCLK edge and detector reset, and steps of at
most 100 ps between them. A 60 us lock run costs about 0.1 CPU s. Two values are assumed, not simulated: the
detector's reset delay of 0.6 ns (the shortest UP and DN pulse of the ``pfd`` runs) and the reset switch's
7.5 kOhm (from the filter's 1.44 us reset at tt). The dividers count CK rising edges from the divider start
state, so WCLK is CK/10, RCLK CK/20 and DIVCLK CK/20, CK/10 or CK/6 by rate. Each CK edge samples the bit
in flight, and every 20 samples are loaded into DES on WCLK's rising edge in the lane's bit order, so a slip
or a wrong sample shows in the words.

Lock runs
---------

The blocks bench closes ``rx_logic`` around ``LaneLoop`` at each rate with the lock runner
(``tb/lock_run.sh PARAMS RATE`` builds and runs ``build/logic/lock_run``). The runner releases reset, writes the rate and runs up to 200 us
of simulated time with the data 300 ppm off. Lock counts only while the model's phase loop tracks the data
(256 transitions in a row within 0.25 UI of the detector offset). A lock flag without it is reported with its
time, and the run goes on. A run that ends without lock is a measured miss, not an error, so the bench still
prints every model figure at that corner.

.. list-table::
   :header-rows: 1
   :widths: 22 40 8 30

   * - Outcome
     - The runner prints
     - Exit
     - The blocks bench
   * - Lock
     - ``lock_RATE_us``, and the band, pump code, VCTL and ring frequency at lock
     - 0
     - prints ``lock_RATE_us``
   * - No lock within the span
     - ``unlocked_RATE_us`` (the span from reset release), and the state it ended in: RESET, ACQUIRE, TRACK or
       FAIL, the lock, fail and retry flags, band, pump code, VCTL, ring frequency and whether the phase loop
       tracks
     - 0
     - prints the span as ``lock_RATE_us`` with a log line saying it is a lower bound, which fails the 60 us
       rows
   * - Bad parameter file or rate
     - a message
     - 2
     - stops with exit 1
   * - 60 s of wall time
     - a message
     - 3
     - stops with exit 1

The bench also stops on output that holds neither or both of the two figures, a value that is not a positive
number, or no pump code. In either outcome the model runs at the pump code with which the logic ended, and the bench stops if that code is not the one at which the band's detector was measured.

The IBIS-AMI library will wrap the same source through ``Receiver`` (``model/receiver.h``). Its constructor
is the initialisation step: it takes the channel's impulse response at the pads, the sample interval, the bit
time and the parameters, and gives the impulse response through both equaliser stages in small signal. Its
``get_wave`` is the waveform step: it passes each block through both stages in large signal and recovers
the clock on the output's crossings with the same detector, pump, filter and ring as the phase loop. Its
destructor is the close step.

Results
-------

Each corner was run with ``signoff sim signoff/bierate.toml blocks --corner CORNER -j 1 --samples 0`` on
commit 858efd0 (schematic, the ring extracted). Every parameter comes from that run's own block simulations,
the detector and pump from ``benches/pdcp.sp`` at each band's code with its 20 ns ramp, and the pump codes are
the logic's reset values, 1, 3 and 1 at 1.62, 2.7 and 5.4 Gb/s, with which every lock run ended. The blocks
bench runs the detector bench once for each distinct code, here twice. The figures
are from the model. The detector figures are taken at 5.4 Gb/s in every band (see Failures met).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Jitter transfer bandwidth, 5.4 / 2.7 / 1.62 Gb/s (MHz)
     - 11.39 / 10.48 / 5.41
     - 9.29 / 9.97 / 5.15
     - 10.56 / 9.97 / 5.35
     - 10.93 / 10.48 / 6.48
   * - Peaking, 5.4 / 2.7 / 1.62 Gb/s (dB)
     - 1.81 / 1.79 / 2.99
     - 1.79 / 1.69 / 2.63
     - 1.68 / 1.71 / 2.58
     - 2.17 / 2.13 / 3.09
   * - Linear model's bandwidth (MHz)
     - 11.38 / 10.78 / 5.42
     - 9.32 / 9.99 / 5.24
     - 10.67 / 10.25 / 5.43
     - 11.01 / 10.97 / 6.58
   * - Tolerance at 20 MHz, 5.4 / 2.7 / 1.62 Gb/s (UIpp)
     - 0.284 / 0.449 / 0.539
     - 0.257 / 0.449 / 0.526
     - 0.264 / 0.447 / 0.527
     - 0.282 / 0.441 / 0.531
   * - Tolerance at 100 MHz, 5.4 / 2.7 / 1.62 Gb/s (UIpp)
     - 0.355 / 0.516 / 0.552
     - 0.312 / 0.511 / 0.543
     - 0.329 / 0.512 / 0.543
     - 0.345 / 0.510 / 0.551
   * - Lock from reset, 5.4 / 2.7 / 1.62 Gb/s (us)
     - 43.67 / 43.67 / 43.67
     - 43.67 / 43.67 / 43.67
     - 43.67 / 43.67 / 43.67
     - 43.67 / 43.67 / 43.67
   * - Eye width (UI)
     - 0.752
     - 0.713
     - 0.723
     - 0.755
   * - Sampling margin (mV)
     - 233.1
     - 208.6
     - 238.7
     - 253.6
   * - Detector gain over an ideal Hogge detector, codes 1 / 3
     - 1.206 / 1.163
     - 1.228 / 1.223
     - 1.273 / 1.230
     - 1.165 / 1.108
   * - Detector offset, codes 1 / 3 (ps)
     - 2.97 / 1.21
     - 5.39 / 3.32
     - 3.79 / 2.18
     - 1.42 / 0.42
   * - Pump lag, codes 1 / 3 (ns)
     - 2.22 / 1.84
     - 2.53 / 2.06
     - 2.35 / 1.91
     - 2.06 / 1.70
   * - Codes nearest the targets, 1.62 / 2.7 / 5.4 Gb/s
     - 1 3 1
     - 1 3 1
     - 1 3 1
     - 0 2 1
   * - CPU time of the blocks bench (s)
     - 343
     - 646
     - 451
     - 500

Every jitter transfer, tolerance and lock row holds at every corner, and so does the 0.3 UIpp stretch row at
100 MHz (0.312 UIpp at ss_hot). The margins of the jitter transfer to its window are 8% (1.62 Gb/s at
ff_cold) to 42% (2.7 Gb/s at ss_hot against 7 MHz). The sampling margin and eye are those of the earlier results,
because the front end did not change. The lock time is the same at every corner because lock is declared at
the end of a counting window. The error rates behind the tolerance are estimates over 0.42 to 1.4 million
simulated bits a figure, with the assumptions above. The lowest code is now 1, so the detector bench's own
rows should run at code 1.

The blocks bench took 343 to 646 CPU s with two detector runs of 20 ns ramps, against 283 to 326 s with one
15 ns run before.

Earlier results at codes 4, 7 and 4
-----------------------------------

The figures below came before the detector was measured at each band's code. Their detector gain was taken
at code 7 with the 15 ns ramp, which read it at about 0.6 of its value (see Failures met), so they are kept
only as a record.

Each corner was run with ``signoff sim signoff/bierate.toml blocks --corner CORNER -j 1 --samples 0``, every
parameter from that run's own block simulations and the pump codes with which the logic locked (4, 7 and 4
at 1.62, 2.7 and 5.4 Gb/s, its reset values). The ring has the subtracting steering of ``vco_bias`` and the
phase pump the reference current that rises with temperature (attempt 3 below). The figures are from the
model. The error rates behind the tolerance are estimates over 0.42 to 1.4 million simulated bits a figure,
with the assumptions above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Eye width (UI)
     - 0.752
     - 0.713
     - 0.723
     - 0.755
   * - Sampling margin (mV)
     - 233
     - 208
     - 239
     - 254
   * - Jitter transfer bandwidth, 5.4 / 2.7 / 1.62 Gb/s (MHz)
     - 11.06 / 9.97 / 4.78
     - 8.85 / 8.80 / 5.04
     - 11.22 / 10.48 / 5.55
     - 9.86 / 10.48 / 4.91
   * - Peaking, 5.4 / 2.7 / 1.62 Gb/s (dB)
     - 1.55 / 1.68 / 2.94
     - 1.56 / 1.59 / 2.40
     - 1.35 / 1.43 / 2.26
     - 1.98 / 1.86 / 3.54
   * - Tolerance at 20 MHz, 5.4 / 2.7 / 1.62 Gb/s (UIpp)
     - 0.283 / 0.447 / 0.575
     - 0.258 / 0.475 / 0.543
     - 0.247 / 0.396 / 0.500
     - 0.278 / 0.332 / 0.458
   * - Tolerance at 100 MHz, 5.4 / 2.7 / 1.62 Gb/s (UIpp)
     - 0.323 / 0.513 / 0.556
     - 0.295 / 0.540 / 0.553
     - 0.283 / 0.466 / 0.502
     - 0.308 / 0.373 / 0.471
   * - Lock from reset, every rate (us)
     - 43.67
     - 43.67
     - 43.67
     - 43.67
   * - Detector gain over an ideal Hogge detector
     - 0.720
     - 0.674
     - 0.794
     - 0.675
   * - Codes nearest the bandwidth targets
     - 5 7 3
     - 4 7 5
     - 4 6 3
     - 5 6 4
   * - CPU time of the blocks bench (s)
     - 283
     - 326
     - 293
     - 319

The ring's curves take about 55 to 100 CPU seconds of each run and the detector bench about 40 to 70. With
the whole ring bench in its place the blocks bench took 245 CPU s at tt and 324 s at ff_cold, and with the
curve deck it takes 142 s and 186 s (154 s at ss_cold and 182 s at ss_hot), all on a machine loaded with other
runs. The curves come from ``benches/ring_curve.sp``, which runs only the points that the model reads
(both ends, the preset estimate and the secant steps of each band) and stands capacitors for the
demultiplexers and the clock crossing on the divider's outputs. Its frequencies agree with
``benches/ring.sp`` within 20 ppm, and every model figure within 0.01%, at tt and ff_cold.

The lane bench at tt (``signoff sim signoff/bierate.toml lane --corner tt -j 1``) measured 0.731 UI and
244.7 mV on the transistors over the counted bits, against the model's 0.756 UI and 233.0 mV, so
``model_eye_width_error_pct`` is +3.3 and ``model_margin_error_pct`` -4.8. That run used the plain steering
pair and pump code 1, and the lane has not been run with the comparison at the other corners.
Every tolerance row holds at every corner, and the 0.3 UIpp stretch row at 100 MHz holds at tt and ff_cold
only. The lock time is the same at every corner because lock is declared at the end of a counting window.

The lane now sends PRBS7 from seed 0x76 (0x55 starts with runs of six equal bits, which left too few
crossings for the lane's phase alignment), and the model follows it. On the same corner parameters the
model's eye with seed 0x76 is 0.752, 0.713, 0.723 and 0.755 UI and its sampling margin 233.1, 208.6, 238.7
and 253.6 mV at tt, ss_hot, ss_cold and ff_cold (``bierate_model PARAMS eye`` on each run's
``model_params.txt``).

Jitter transfer attempts
------------------------

The first two attempts missed the jitter transfer rows, and every attempt is kept here with its figures.
Attempts 1 and 2 use the parameters that the blocks bench wrote at each corner with the plain steering pair
and the pump's V/R reference, and differ only in ``icp_code``. Attempt 3 changes the circuits and is the
blocks bench's own run at each corner (results above).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Codes at 1.62 / 2.7 / 5.4 Gb/s
     - tt (MHz)
     - ss_hot (MHz)
     - ss_cold (MHz)
     - ff_cold (MHz)
   * - 1, the logic's reset codes
     - 2 / 3 / 1
     - 7.38 / 13.10 / 13.15
     - 3.73 / 5.95 / 6.86
     - 7.68 / 13.95 / 14.78
     - 9.29 / 15.02 / 14.70
   * - 2, codes centred on tt, ss_cold and ff_cold
     - 0 / 2 / 0
     - 4.94 / 10.63 / 9.97
     - 2.65 / 5.14 / 5.39
     - 5.00 / 10.63 / 11.06
     - 6.37 / 12.64 / 11.22
   * - 3, subtracting steering and a pump current rising with temperature
     - 4 / 7 / 4
     - 4.78 / 9.97 / 11.06
     - 5.04 / 8.80 / 8.85
     - 5.55 / 10.48 / 11.22
     - 4.91 / 10.48 / 9.86
   * - 4, the detector at each band's code, the pump's lag in the model, 15 ns ramp
     - 1 / 2 / 1
     - 5.16 / 8.96 / 10.87
     - 4.56 / 7.64 / 7.82
     - 5.00 / 8.46 / 9.74
     - not run
   * - 5, as 4 with the 20 ns ramp
     - 2 / 3 / 1
     - 6.47 / 10.48 / 11.39
     - 6.47 / 9.97 / 9.29
     - 6.46 / 9.97 / 10.56
     - 7.76 / 10.48 / 10.93
   * - 6, as 5 with code 1 at 1.62 Gb/s
     - 1 / 3 / 1
     - 5.41 / 10.48 / 11.39
     - 5.15 / 9.97 / 9.29
     - 5.35 / 9.97 / 10.56
     - 6.48 / 10.48 / 10.93

The windows are 3.78 to 7.02 MHz at 1.62 Gb/s and 7 to 13 MHz at the other rates. Attempt 2 met every
rate at tt, ss_cold and ff_cold and none at ss_hot, which needed about codes 5 / 7 / 3, because the loop
gain spread 2.1 times over the corners.

Attempt 3 meets every rate at every corner with one code a band. The CI run on commit 7565fb9 gave the
same figures except 5.13 / 9.97 / 10.31 MHz at ss_cold, all inside their windows. Two changes bring the
spread to 1.16, 1.19 and 1.27 times in bandwidth at 1.62, 2.7 and 5.4 Gb/s:

- ``vco_bias`` steers 13 twentieths of the tail and takes four off the cross-coupled side, so the slow
  ring at ss_hot, which needs only a small cross-coupled share, finds its preset where the steering is
  steepest, and the fast ring at ff_cold finds it where the steering flattens. The top band's gain at the
  preset is 4.41, 5.74, 6.74 and 6.48 GHz/V at ss_hot, tt, ss_cold and ff_cold, against 3.21 to 5.90 GHz/V
  before, and every band margin grew (Ring oscillator, Results).
- ``cp_hogge`` makes its reference from the Vbe difference of Q1 and Q2 (Q2 with 16 times the area at an
  eighth of the current) across an rppd, instead of taking IBIAS directly. The current rises with
  temperature about as T^0.8 (1.20 times tt's at ss_hot and 0.81 to 0.83 times at -40 C, against the
  V/R reference), which takes out the part of the ring's gain that falls when hot. Its product with the
  filter's rppd R is still free of the sheet resistance. The pump current is now
  I = 0.3125 uA x (3 + code) at 27 C (1.03 to 3.36 uA at tt, ``icp_ua``).

The loop gain (the top band's gain times the detector's gain times I R at code 4) is 24.4, 20.2, 25.3 and
21.9 mV GHz/V at tt, ss_hot, ss_cold and ff_cold, a spread of 1.25, against about 2.1 with one code before.
At the lower pump current the detector's gain over an ideal Hogge detector fell from between 0.77 and 0.91
to between 0.67 and 0.79, and its offset at ss_hot rose from 0.7 to 2.3 ps (``phase_offset_corners`` holds at -0.94 to
2.28 ps over the four corners). The band codes are the ones that centre each rate's four bandwidths in
its window on the model: codes 3 / 5 / 3 gave 4.28 to 4.87, 7.21 to 8.96 and 7.69 to 9.65 MHz in a
first run of the blocks bench, all inside but near the lower edges.

Attempts 4 to 6 take the detector's gain, offset and lag at each band's own code, after ``cp_hogge``'s
collector mirror was shortened, and give the model the pump's pole. The gain is 1.11 to 1.27 of an ideal Hogge
detector at codes 1 to 3, against the 0.67 to 0.79 of attempt 3, so the codes came down. Attempt 4 ran on the
tree at d4b2e2f with its codes set in ``rtl/`` and the 15 ns ramp, which still read the gain 4 to 10% low. Its
lock runs at 2.7 Gb/s ended at a false lock point at ss_hot and ss_cold, which the curve's branch now
prevents (see Failures met). Attempt 5 is the blocks bench at 83177a2 and missed the 1.62 Gb/s window at
ff_cold. Attempt 6 is the result above.

The codes were chosen on the linear model, with each band's gain held at its measured code, as follows:

- At 5.4 Gb/s code 1 spans ss_hot to tt, and code 2 would put tt at about 13.7 MHz.
- At 2.7 Gb/s code 2 left ss_hot 9% above 7 MHz, and code 3 centres the four corners.
- At 1.62 Gb/s the ring's gain in the 0.81 GHz band at ff_cold (3.61 GHz/V, against 2.10 to 3.05 GHz/V at the
  other corners) spreads the loop gain 1.44 times over the corners, so code 2 reached 7.76 MHz there
  (attempt 5). Code 1 is the only code that meets the window at every corner on the model. The detector's
  gain at 1.62 Gb/s is about 0.83 of its gain at 5.4 Gb/s (see Failures met), so the loop itself runs
  below the model's figure at this rate and is nearest the lower edge at ss_hot.

Failures met
------------

Jitter transfer outside its window at every corner
   With one pump code a band, the bandwidth at 5.4 Gb/s ran from 6.86 MHz (ss_hot) to 14.78 MHz (ss_cold).
   The ring's gain at its preset fell from 5.9 GHz/V when cold to 3.2 GHz/V at ss_hot, the detector's gain
   from 0.91 to 0.77 of an ideal Hogge detector, and the pump current times the filter's R stayed within 4%.
   The 2.1 times spread was wider than the 1.86 times that the 7 to 13 MHz window allows, so no fixed code
   could meet it. The steering in ``vco_bias`` now takes four twentieths off the cross-coupled side, and the
   phase pump's reference rises with temperature, which brings the spread to 1.3 times (attempt 3).

Eye 22% wider than the transistors'
   With the equaliser taken as its small-signal response and a limiter at the detector, the model's eye at
   tt was 0.90 UI, against 0.73 UI from a transient of the same front end in transistors. Its crossings
   came 7 to 48 ps early, most after long runs. A memoryless limiter keeps every zero crossing, so it
   cannot show that a switched stage leaves its emitter capacitor short of the linear value. Each stage is
   now the large-signal degenerated pair above, which gives 0.756 UI on the same parameters, and 0.717
   UI at ss_hot against 0.709 UI from the transistors.

Edge at a rounded threshold
   The first ``LaneLoop`` computed each CK edge's phase from ``floor(phase) + duty``. After snapping to an
   edge at 1.505 cycles, the rounded sum lay one ulp above the phase, so the loop found the same edge again
   with a zero step and never advanced. The next edge's phase and direction are now state, set when an edge
   is taken.

Precursor wrapped to the record's end
   A band-limited response rings before its edge, and the inverse FFT put that ringing at the record's end.
   The flat-channel test settled 2% low. The record now starts 200 ps before the edge.

Pattern start taken as the channel delay
   The first crossing of the detector input came from the first 1 to 0 transition, not from the first bit,
   so crossings were given to the wrong boundaries and the 1.62 Gb/s eye was reported shut. The delay is now
   the time at which the ramp response reaches half its settled value.

Detector gain read at half its value
   The detector bench ramped the clock's phase through one UI in 15 ns, which left about 7.5 ns between each
   zero crossing and the ramp's ends. With the pump's output time constant of about 4.5 ns at code 4 (the
   collector mirror before it was shortened), the lag had not settled when the paired windows were taken, and
   the net current came out flat over tens of picoseconds near the zero. At ss_hot and code 4 the gain read
   0.553 of an ideal Hogge detector with the 15 ns ramp, 1.126 with 30 ns and 1.207 with 50 ns (copies of
   ``benches/pdcp.sp`` at 93f4af1 with the ramp, apex and window spacing stretched, schematic). Every earlier
   figure of this page, and the code-4 gain of 0.548 from which the codes were to be raised, came from the short
   ramp. The gain is in fact near 1.1 to 1.2, so the loop gain was about 1.7 times what the model had, and the
   codes came down instead of up. ``cp_hogge``'s collector mirror is now half as long, which brings the lag to
   2.0 to 2.7 ns at codes 1 to 3, and the detector bench ramps over 20 ns. The blocks bench takes the lag from
   the bench's ``lag_ns`` and gives it to the model as the pump's pole.

Lock at a false point at 2.7 Gb/s
   With codes 1, 2 and 1 the lock runs at 2.7 Gb/s ended without the phase loop tracking at ss_hot and ss_cold
   (``lock_r270_us`` = 200.04). The detector bench's windows beyond +UI/2 wrap to -UI/2, so the curve began with
   two points of positive current at -97 and -92 ps. At 2.7 Gb/s the model's error reaches +-185 ps, and the
   line beyond the curve's first point crossed zero again near -122 ps, a stable lock point 0.33 UI from the eye
   centre. The blocks bench now brings the wrapped windows back to the other end of the curve, one UI about the
   zero. With the 20 ns ramp a window of positive current still lay at -88 ps at ss_cold, inside that UI, and
   the lock at 2.7 Gb/s failed again, so the model now keeps only the branch of the curve that holds its lock
   point, up to where the current changes sign. The same parameters then lock at every rate in 43.67 us.

Jitter transfer above its window at 1.62 Gb/s at ff_cold
   With codes 2, 3 and 1 (attempt 5) the 1.62 Gb/s bandwidth was 7.76 MHz at ff_cold against 6.46 to 6.47 MHz
   at the other corners. The ring's gain in the 0.81 GHz band at its target is 3.61 GHz/V at ff_cold and 2.10
   to 3.05 GHz/V elsewhere, and the pump's current and the detector's gain do not make up for it. Code 1 brings
   ff_cold inside the window (attempt 6).

Detector gain depends on the bit rate
   The detector bench runs only at 5.4 Gb/s, where the gain lies above that of an ideal Hogge detector. The
   likely cause is that the detector's pulses are short against the edges that drive the pump's steering
   pairs, so a wider pulse also switches further. The pump's current in the detector bench (bias output ib3, VCTL
   at the preset) may also differ from the pump codes bench's (ib1, output held at 0.6 V). Neither was
   examined. Copies of the merged bench with the data, clock, windows and ramp moved to 2.7 and 1.62 Gb/s
   (ss_hot, code 2, schematic, on the corner files of the blocks run of attempt 4) gave 1.092 and 1.017 of an
   ideal Hogge detector and offsets of 2.71 and 0.67 ps, against 1.232 and 4.21 ps at 5.4 Gb/s in the blocks
   run of 83177a2. Each band still takes the figures of its code at 5.4 Gb/s, so the model's bandwidth is high
   at the lower rates. With the detector measured at 1.62 Gb/s, and the gain at 2.7 Gb/s scaled by
   1.092/1.232, the model on ss_hot's parameters of 83177a2 gives 5.07 MHz at 1.62 Gb/s (code 2) and 8.77 MHz
   at 2.7 Gb/s (code 3), against 6.47 and 9.97 MHz. With code 1 at 1.62 Gb/s the same ratio puts ss_hot near
   4.0 MHz, inside the window by about 7%. The detector bench now takes the bit rate as a parameter, and
   the blocks bench runs it once a band at that band's rate and code (``doc/notes/pump.rst``). With the
   redesigned pump the gain is 1.00 to 1.04 of an ideal Hogge detector at every rate, and ``signoff sim
   signoff/bierate.toml blocks`` on commit dee7edb, with that pump and the new ring curve deck, gave 8.12, 9.95 and 5.00 MHz at ff_cold and 8.51,
   8.71 and 4.45 MHz at ss_cold (5.4, 2.7 and 1.62 Gb/s, model on schematic blocks and the extracted ring).

Planted pump fault stopped the blocks bench
   With the redesigned pump the patch draws the error tail with 24 units instead of 32. The blocks bench
   on a copy of commit d30d207 with the patch applied (tt, schematic) gave 0.124 UIpp at 100 MHz and
   0.106 UIpp at 20 MHz at 5.4 Gb/s, so ``jtol_r540_100m`` fails as the fault requires, and the jitter
   transfer fell to 7.01, 6.65 and 3.41 MHz. The fault now guards ``jtol_r540_100m_tt``, the project's
   row with the same limit at tt alone, so its rerun of the blocks bench costs one corner. In the CI run on
   commit bd7ecdc it was caught there. The rest of this entry is the earlier record.

   With the detector at each band's code, the blocks bench on a copy of 83177a2 with
   ``tests/faults/pump_tail_ratio.patch`` applied (tt, schematic) measured offsets of 29.49, 28.59 and 28.15 ps at
   codes 1, 2 and 3 and gave ``jtol_100m_r540_ui`` = 0.135 and ``jtol_20m_r540_ui`` = 0.112 UIpp, so
   ``jtol_r540_100m`` fails as the fault requires. Every lock run locked in 43.67 us. The rest of this entry
   is the earlier record.

   With the phase pump's error tail drawn with 12 units instead of 16 (``tests/faults/pump_tail_ratio.patch``),
   the model's tolerance at 100 MHz and 5.4 Gb/s fell below 0.2 UIpp at tt, ss_hot and ss_cold. At ff_cold
   the logic set lock at 2.7 Gb/s after 43.67 us while the model's phase loop did not track the data, the
   lock runner stopped with an error, and so did the blocks bench, so signoff counted no catch. The lock
   runner now counts lock only while the phase loop tracks, and reports a run that ends without lock with
   its span and the state it ended in. The bench prints the span as a lower bound and goes on, and the
   fault guards ``jtol_r540_100m``. The figures below are from the blocks bench on the clean and the
   patched circuits.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - Detector offset, clean / patched (ps)
        - 0.44 / 33.93
        - 0.69 / 37.26
        - 0.16 / 30.67
        - 0.06 / 33.15
      * - ``jtol_100m_r540_ui``, clean / patched (UIpp)
        - 0.325 / 0.089
        - 0.297 / 0.024
        - 0.296 / 0.088
        - 0.312 / 0.085
      * - ``lock_r270_us``, patched
        - 43.67
        - 43.67
        - 43.67
        - 200.04 (no lock)
