Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked cases by hand from the kit's model cards, with no simulation.
A second reading of the plan added five cases (R1 to R5 below), and a review of the first transistor
lane as built, with three short simulations at tt, added six more (L1 to L6). A review of the drawn ring
and the trained lane added D1 to D6, and a review of the corrector and the detector measurement, before
they were designed, added C1 to C4. The table keeps each
failing case, its severity, the fix taken and the run that covers it. "Open" means that the part that will cover the case
is not built yet, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One CK/2 clocked both demultiplexers, so the odd one sampled inside a latch's setup and hold window.
     - Serious
     - ``div_cml2`` gives CK2I (slave) and CK2Q (master), and each demultiplexer takes one. The phases
       were first given the wrong way round for this detector, which L1 below corrects (the even
       demultiplexer takes CK2Q and the odd one CK2I). The CMOS shift edge lies in the common valid window
       of the four streams.
     - ``des`` bench (setup and hold at the shift and parallel-load edges), PRBS rows of the ``lane`` bench.
   * - 2
     - The bench's coupling capacitors stored the first bit, which offset the pads for the whole run.
     - Serious
     - The bench transmitter sits at its differential mean for the operating point.
     - ``lane`` bench prints ``pad_mean_mv``, the mean differential pad voltage over the counted bits.
   * - 3
     - An hv PMOS band switch was too slow for the top band and moved 30% over corners.
     - Serious
     - lv PMOS switches of 0.13 um at the output node, gated between VCC and VCCL, with a replica switch in
       the tail bias.
     - ``ring`` bench, ``band_r540_margin`` at every corner.
   * - 4
     - A resistive divider left the pump's steering pairs partly on, which moved the lock point by up to 47 ps.
     - Serious
     - ``cp_hogge`` steers with npn pairs at full CML swing through emitter followers. ``cml2cmos`` takes the
       full swing.
     - ``pdcp`` bench (``phase_offset_corners``, met at every corner; ``phase_offset`` with mismatch is
       open in ``signoff/pending``).
   * - 5
     - The NMOS steering pair in ``vco_bias`` had no headroom with its gates at 0.35 to 0.85 V.
     - Serious
     - A degenerated hv PMOS pair on VCC against a 0.6 V reference, with its drains into NMOS mirrors.
     - ``ring`` bench, ``osc_min_amp_mv`` over VCTL from 0 to VDD.
   * - 6
     - The lane could not absorb an error in the VCTL preset.
     - Serious
     - The preset is searched on the lane's own clock path and loads, to 100 ppm.
     - ``lane`` bench prints ``preset_error_ppm``.
   * - 7
     - The crossing to CMOS assumed that clock and data delays track.
     - Minor
     - The shift edge is placed in the common valid window, and the parallel-load budget counts the
       divider's clock-to-output and the WCLK buffers.
     - ``des`` bench at ss_hot and ff_cold.
   * - 8
     - The CI time left out the phase-offset searches.
     - Minor
     - One transient with a slow phase ramp for each phase-offset run.
     - ``pdcp`` bench, and the CI wall and CPU time of each whole run.
   * - 9
     - The first CTLE stage exceeded the HBT model's Vce limit at ff_cold.
     - Minor
     - VTERM = VCC - 0.55 V.
     - ``ctle`` bench (``vce_max_v``, ``vbc_max_v``).
   * - 10
     - One filter zero served both loop bandwidths, so the 1.62 Gb/s loop peaks by about 2 dB.
     - Minor
     - Stated in the datasheet. No row limits peaking.
     - The lane model prints peaking beside each jitter transfer bandwidth (``jtran_peak_RATE_db``,
       about 2 dB at 1.62 Gb/s at tt).
   * - 11
     - The PRBS error count could tear across clock domains.
     - Minor
     - A snapshot under a request and acknowledge handshake.
     - ``logic_bench`` (the checker's count read through the handshake while errors arrive).
   * - R1
     - A capacitor-coupled data crossing sized for 8 equal bits loses a run of PRBS31, whose streams hold
       runs of up to 31 equal bits.
     - Serious
     - The four data crossings in ``cml2cmos`` are DC-coupled. Only the clock could be capacitor-coupled.
     - ``crossing`` bench (31 equal bits at 405 Mb/s, then one opposite bit, both polarities, every corner).
   * - R2
     - The jitter tolerance rows leave out duty error and mismatch offset, so they pass when the lane misses.
     - Serious
     - The model carries clock duty, and the tolerance runs apply 10 ps of offset and 3% of duty error in
       the worst of the four sign combinations, or the measured values where they are larger.
     - ``blocks`` bench (``jtol_*`` rows).
   * - R3
     - Thin-oxide NMOS sinks in single-level stages and emitter followers see 1.5 to 1.75 V.
     - Serious
     - hv NMOS sinks wherever the drain can exceed 1.26 V (equaliser, clock buffer, ring). The latch,
       exclusive-or and detector follower sinks are lv NMOS below an rppd that drops 0.8 V, which holds
       their drains at or below about 1.1 V.
     - ``lv_stress`` bench (``lv_terminal_max``, the largest voltage across two terminals of any thin-oxide
       device at 2.625 V and 105 C).
   * - R4
     - DES and RCLK timing against wclk at the logic boundary was undefined.
     - Serious
     - The logic captures DES on the falling edge of wclk and gives the wclk to rclk transfer half a cycle.
     - ``logic_bench`` (gearbox cases). The flow's constraints are open with the flow.
   * - R5
     - No restart was defined after a rate or band write, and the reset that leaves FAIL cleared them.
     - Serious
     - Any write to rate or band override restarts the sequence at reset with the registers kept.
     - ``logic_bench``, with a rate write in Track and a band override write in FAIL.
   * - L1
     - Each demultiplexer sampled its own stream's transitions: the even stream and CK2I both change just
       after the falling edge of CK, and the odd stream and CK2Q after the rising edge, so each first latch
       decided old or new bit on a 3 to 4 ps race.
     - Serious
     - The even demultiplexer takes CK2Q and the odd one CK2I. The CMOS shift edge lies in the four streams'
       new common window, and the bit order was found again from the edges.
     - ``demux`` bench (setup and hold of each sampler to its own stream, every corner), PRBS rows of the
       ``lane`` bench.
   * - L2
     - The deserializer bench placed ideal streams at phases that the lane does not make.
     - Serious
     - ``des`` and ``demux`` share one front end (second equaliser stage, detector, pump, clock buffer,
       divider and both demultiplexers), so the shift and load margins are taken against the lane's streams.
     - ``des`` bench (``des_shift_*``, ``des_load_*``, ``des_bits``).
   * - L3
     - Raising PD_EN kicked VCTL by about -62 mV and left a -4 mV step, more than a UI of phase slip.
     - Serious
     - ``cp_hogge`` keeps its bias, tails and cascodes running while EN is low and steers its output current
       into a dummy node held at VCTL by a follower, so EN only chooses where the current goes.
     - ``pump`` bench (``pump_enable_step``, every corner), the lane's ``vctl_drift_mv``.
   * - L4
     - The lane run cost about eight times its budget, and a whole CI run took 80 minutes on 8 cores.
     - Serious
     - Step, solver, simulated bits and preset runs were chosen from measurements over the whole run
       (``doc/notes/lane_runtime.rst``), and the ring bench was shortened.
     - CPU time that the lane bench prints (``lane_cpu_s``, ``total_cpu_s``), the CI wall and CPU time.
   * - L5
     - The ring's control reference followed VDD, and the ring bench's VCCL and bias were ideal.
     - Minor
     - The reference comes from ``bias_gen`` through a filter, and the ring bench is fed by ``bias_gen``.
     - ``ring`` bench (``df_dvdd_mhz_per_v``, ``df_dvcc_mhz_per_v`` beside the VCTL gain).
   * - L6
     - The phase loop was not at rest when the lane started, and the clock's edges wandered to 0.04 UI from
       the data crossings during the counted bits.
     - Serious
     - The lane starts from the loop's own equilibrium, with the pump's static current at the aligned phase
       taken into the preset.
     - ``lane`` bench (``clock_to_crossing_min_ui``, ``sampling_margin_mv``, ``vctl_drift_mv``).
   * - D1
     - The loop's figures were taken at pump code 7, which the lane runs only at 2.7 Gb/s. At code 4 and
       ss_hot the detector's gain is 0.548 of an ideal Hogge detector against 0.674, which puts the
       model's jitter transfer at 6.43 MHz at 5.4 Gb/s and 3.93 MHz at 1.62 Gb/s, and the pump's own lag
       of 5 to 7 ns was missing from the model.
     - Serious
     - ``cp_hogge``'s collector mirror is half as long, which cuts the pump's own lag at the lowest
       code to 1.5 to 2.5 ns. The ``blocks`` bench runs ``pdcp`` once at each code that the logic uses
       and gives the model each band's gain, offset and lag, which the model takes as a pole. The gain of
       0.548 at code 4 was itself an error of the 15 ns ramp, which caught the lag. With a 20 ns ramp the
       gain is 1.1 to 1.3 of an ideal detector, so the codes came down to 1, 3 and 1 at 1.62, 2.7 and
       5.4 Gb/s. At code 1 the detector's own mismatch set a charge a edge that does not scale with the
       pump current, so ``cp_hogge``'s tails are doubled and its up mirror divides by 16. The detector
       bench now reads the settled current at two held clock phases, because a ramp read the offset about
       2 ps late, and it runs at each band's bit rate.
     - ``blocks`` bench (``jitter_transfer_r540``, ``_r270``, ``_r162`` with the detector at each band's
       code, ``jtran_peak_RATE_db``), ``pdcp`` bench (``phase_offset``, ``phase_offset_corners`` at the
       lowest code).
   * - D2
     - The half-rate clock's duty spreads with HBT mismatch (sigma 1.5 points, one of ten samples at 46.19%).
     - Serious
     - ``dcc`` senses the duty at ``clk_buf``'s output with a switching npn pair into a cap_cmim
       integrator, and steers up to 100 uA out of ``clk_buf``'s first stage, whose pair now carries
       330 ohm of emitter degeneration.
     - ``duty`` bench (``clock_duty_mismatch`` over ten samples, with the preset's residual), ``dcc`` bench.
   * - D3
     - The drawn delay cell routed OUTP and OUTN on different tracks, so the N stage nodes carried 16% more
       wiring than the P nodes.
     - Minor
     - The stage tracks lie in the order A D C B, which maps onto itself when P and N are exchanged,
       and CKP and CKN run just above and below the tracks. The largest P against N difference is 2.7%.
     - ``ring_alone`` bench (``ring_pn_balance``, within 5%).
   * - D4
     - The detector bench's clock was a 513 ohm, 125 mV sine, the top band's load and amplitude at tt
       before extraction, at every corner.
     - Minor
     - The clock is the extracted ring's output rebuilt from its fundamental and harmonics in band 2,
       scaled with VCC, behind the drawn band-2 load and its switch, so the source impedance follows the
       corner. The amplitude is the four corners' mean.
     - ``pdcp`` bench at every corner.
   * - D5
     - The crossed-corner ring starts failed in the bench, not in the ring, and the ring bench at ss_hot
       fell back to gmin stepping from the tt nodesets.
     - Minor
     - Each start file holds one set of nodesets a corner under ``.if`` conditions on the temperature,
       the supplies and the kit's corner parameters. At 105 C no operating point with an npn13G2 converges
       by plain Newton steps in ngspice-45, so every one needs gmin stepping, which failed in some runs at
       ``bias_gen``'s Q1. The ring and lane decks hold Q1's node VB1 at the corner's own level through the
       operating point at the hot corners, and the ring and lane benches now run whole at ss_hot, the
       ring bench at ff_hot_low too. The lane starts from a generated solution of every node at each
       corner. The divider bench's 5.4 Gb/s run at ff_hot_low and the thin-oxide stress bench at 105 C
       stay open (``signoff/pending``).
     - ``make crossed``, and the ring bench's CPU time at ss_hot.
   * - D6
     - A whole CI run cost about 256 CPU minutes, which a 2-core machine can't finish in 120 minutes.
     - Serious
     - The lane's own model run measures band 2 alone, the duty samples run in a bench of the top
       band's duty alone instead of the whole ring bench, the detector bench reads two held phases in a
       third of the time, the whole lane deck and the corrector bench start from generated solutions,
       KLU serves where paired runs gave Sparse's figures, the lane runs at 4 ps at ff_cold, the planted
       pump fault reruns ``blocks`` at tt only, and a failing stress-bench operating point gives up in
       about 80 CPU s. The CI run on commit bd7ecdc took 291.5 CPU minutes against 360.4 on commit
       318cf0c, still about twice the budget (open, ``doc/notes/lane_runtime.rst``).
     - The wall and CPU time of each whole CI run (``doc/notes/lane_runtime.rst``).
   * - C1
     - No transistor run can show the corrector settled, because its pole is far below any affordable
       transient and the ring's operating point is its balanced state.
     - Serious
     - The corrector's integrating node is preset with ``.ic`` from a secant on its error current, averaged
       over whole CK periods in short top-band runs, and the lane carries the value found.
     - ``duty`` bench (the preset's residual beside ``duty_pct``), ``make dcc-settle``.
   * - C2
     - The detector bench's ramp, sized for code 7, could not measure code 4's 5 to 7 ns lag.
     - Serious
     - The lag at the lowest code is 1.8 to 2.4 ns. The bench now holds the clock at two phases instead
       of ramping it. At ss_hot and code 1, holds of 7.5 and 6.6 ns against 11.5 and 10.6 ns lie 0.77 ps
       and 8% of gain apart, because the current still drifts over the first 20 ns, so the two-length
       record is open (``doc/notes/pump.rst``).
     - ``pdcp`` at ss_hot and the lowest code with two ramp lengths, recorded in ``doc/notes/pump.rst``.
   * - C3
     - A pump code chosen from a ring gain that the logic measures with ``cp_pfd``'s charge would widen the
       bandwidth spread.
     - Serious
     - The codes stay fixed per band, re-centred from the detector measured at each code.
     - Jitter transfer rows at every corner, lock rows.
   * - C4
     - The corrector's range costs about 0.6 mW in its steering tail and raises the forward base-collector
       voltage of ``clk_buf``'s first input transistor.
     - Minor
     - The first pair's degeneration halves the current a point of duty costs, so the tail is 100 uA
       and the corrector takes 0.56 to 0.77 mW.
     - ``dcc`` bench (power and worst forward base-collector voltage at every corner).
   * - P1
     - At 1.62 Gb/s, code 1, the offset with mismatch spans -21.7 to +8.9 ps.
     - Serious
     - Open after three attempts: a 0.6% mirror error left 5.7 ps sigma and moved corners past 10 ps.
     - ``phase_offset``, ``phase_offset_r162`` and ``phase_offset_r270``.
