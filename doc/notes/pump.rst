Charge pumps, phase-frequency detector and loop filter
======================================================

This note covers the four blocks between the detectors and the ring's control
voltage: ``cp_hogge`` (the phase loop's pump), ``pfd`` and ``cp_pfd`` (the
frequency loop), and ``loop_filter``, which both loops share. The numbers below
come from ngspice runs of the blocks on their own. They are schematic figures
with estimated wire loads and no layout.

Phase loop pump (cp_hogge)
--------------------------

The pump takes the detector's error pulse X and reference pulse Y as CML
signals that have already passed an emitter follower in ``pd_hogge``, so each
side swings between VCC - Vbe and VCC - 0.25 V - Vbe. Two npn pairs steer their
tails at full swing. The error pair carries 8 units of 5 uA (40 uA) and the
reference pair 4 units (20 uA). The collector of the error pair's XP side and
the collector of the reference pair's YN side are summed in one thin-oxide PMOS
diode on VCC. A quarter of the summed current is mirrored onto VCTL through a
thick-oxide PMOS cascode, and a constant sink of one unit (I = 5 uA) takes it
away again. The sink is 0.33% narrower than a tail unit, which cancels the base
current of the steering pairs and their small dynamic error at lock. The net
current into VCTL is therefore::

    I(VCTL) = 2I duty(X) - I duty(Y)

with I = 5 uA, and it is zero when X is exactly half as wide as Y.

Sign convention. Current flows into VCTL while XP is above XN. A wide X pulse
(the clock is late against the data) raises VCTL, which speeds the ring up. A Y
pulse (YP above YN) pulls VCTL down. If the detector's X polarity is the other
way round, swap XP and XN at the instance, never inside the pump.

The collectors sit on thin-oxide PMOS diodes in an n-well at VCC. Their gate
and drain are never more than 0.85 V below VCC, so every thin-oxide device
stays below 1.26 V across its terminals and the collectors stay at or above the
base level (worst base-collector forward bias 0.18 V at ss_hot). The tails, the
sink and the bias diode are one unit (W = 12 um, L = 24 um) so that their 8:4:1
ratio holds. Each tail and the sink has a one-transistor regulated cascode
that holds its drain at the same 0.25 to 0.34 V, so the ratio does not move
with VCTL or with the emitter voltage. The tail cascodes are narrow to keep the
emitter nodes light.

EN at VDD turns the pump on. With EN low, a level shifter pulls the PMOS
cascode's gate to VCC and the sink cascode's gate to VSS, so VCTL sees only
leakage. The tails keep running while EN is low.

.. list-table:: cp_hogge ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - XP, XN
     - in
     - error pulse, CML one Vbe below top level
   * - YP, YN
     - in
     - reference pulse, CML one Vbe below top level
   * - EN
     - in
     - CMOS, VDD turns the pump on
   * - IBIAS
     - in
     - 100 uA pushed in by ``bias_gen``, about 0.4 V
   * - VCTL
     - out
     - current into the loop filter, 0.35 to 0.85 V
   * - VCC, VDD, VSS
     - supply
     - 2.5 V, 1.2 V, 0 V

Loop filter (loop_filter)
-------------------------

An rppd resistor of 2.5 kOhm in series with 32 pF of cap_cmim sets the zero
near 2 MHz, and 1.6 pF of cap_cmim from VCTL to VSS (C1/20) smooths the pump
ripple. The reset switch from VCTL to VSS is a thick-oxide NMOS driven by RST
(VDD resets), chosen for its low leakage at 105 C. The filter occupies about
0.0225 mm2 of capacitor and resistor (C1 21,300 um2, C2 1,060 um2), before
spacing.

Phase-frequency detector (pfd)
------------------------------

Two edge-triggered flops with their D input tied high are clocked by REFCLK and
DIVCLK and drive UP and DN. When both are high, a NAND and four inverters clear
both flops, so each cycle gives both outputs a pulse of at least 0.58 ns. This
overlap removes the dead zone. EN low holds both flops clear, which forces UP
and DN low. The flops wait for the next rising edge after a clear, so the
detector also works as a frequency detector. UP high means REFCLK leads DIVCLK,
so the ring is slow and ``cp_pfd`` pumps VCTL up.

Frequency loop pump (cp_pfd)
----------------------------

A thin-oxide PMOS source and an NMOS sink of 100 uA each, mirrored from IBIAS,
are switched onto VCTL by UP and DN, each gated by EN. That is 20 times the
phase loop's I, as the frequency loop's damping needs. With EN low both
switches are open and VCTL sees only leakage.

Results
-------

The pump benches drive X and Y from pulse sources through 100 ohm with 20 ps
edges at 1.35 GHz. X is 185.19 ps wide and Y is 370.37 ps wide, with X ending
where Y starts. VCTL is held by a bench source, and the net current is averaged
over 27 periods after 40 ns of settling. The gain comes from X widths of 175.19
and 195.19 ps. The offset is the change of X width that brings the net current
to zero. A positive offset means that the loop locks with X that much wider,
so the clock sits that much late. The steering, voltage and EN figures come from
operating points with X and Y held high or low through the same 100 ohm.

The mismatch figure is an estimate from two operating points a sample (X and Y
both high, then both low), which give the error and reference currents, with
the kit's mismatch models and seeds 1 to 20. It leaves out the small dynamic
part of the offset, which the trimmed sink cancels in the typical run.

.. list-table:: cp_hogge, locked condition
   :header-rows: 1

   * - Corner
     - VCTL (V)
     - Net current (nA)
     - Gain (nA/ps)
     - Offset (ps)
   * - tt
     - 0.35
     - 2.0
     - 13.19
     - -0.15
   * - tt
     - 0.85
     - 0.7
     - 13.19
     - -0.05
   * - ss_hot
     - 0.35
     - 0.8
     - 12.75
     - -0.06
   * - ss_hot
     - 0.85
     - -6.3
     - 12.75
     - 0.50
   * - ss_cold
     - 0.35
     - 5.5
     - 13.34
     - -0.41
   * - ss_cold
     - 0.85
     - -0.8
     - 13.33
     - 0.06
   * - ff_cold
     - 0.35
     - 6.3
     - 13.25
     - -0.47
   * - ff_cold
     - 0.85
     - 5.4
     - 13.25
     - -0.41

.. list-table:: cp_hogge, other figures
   :header-rows: 1

   * - Figure
     - Value
   * - Steered fraction, both pairs, ss_hot
     - 99.94%
   * - Current into VCTL with EN low, tt
     - -0.3 to -0.5 nA
   * - Current into VCTL with EN low, ss_hot
     - -2.2 to -3.3 nA
   * - Mirror pole at the lock current, tt and ss_hot
     - 61 MHz and 44 MHz
   * - Offset sigma from mismatch, tt, 20 samples, static estimate
     - 2.1 ps (worst sample -3.6 ps)
   * - Worst base-collector forward bias, every corner
     - 0.18 V (ss_hot)
   * - Worst collector-emitter voltage, every corner
     - 1.15 V (ff_cold)
   * - Worst voltage across a thin-oxide device, every corner
     - VDD (1.26 V at ff_cold)

.. list-table:: loop_filter
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - R (ohm)
     - 2490
     - 2776
   * - C1 (pF)
     - 32.0
     - 35.2
   * - C2 (pF)
     - 1.59
     - 1.75
   * - Zero (MHz)
     - 2.00
     - 1.63
   * - Pole (MHz)
     - 42.1
     - 34.3
   * - Reset to 10 mV from the precharge (us)
     - 1.44 (from 0.87 V)
     - 2.40 (from 0.79 V)
   * - Leakage at VCTL = 0.85 V, RST low (pA)
     - 0.01
     - 1.44

.. list-table:: pfd with cp_pfd as its load, tt
   :header-rows: 1

   * - DIVCLK delay (ps)
     - UP width (ps)
     - DN width (ps)
     - UP - DN (ps)
   * - -1000
     - 581.9
     - 1582.2
     - -1000.4
   * - -100
     - 583.6
     - 683.8
     - -100.2
   * - -20
     - 594.9
     - 614.8
     - -19.9
   * - -5
     - 600.9
     - 605.5
     - -4.5
   * - 0
     - 603.4
     - 602.9
     - 0.5
   * - 5
     - 606.1
     - 600.6
     - 5.5
   * - 20
     - 615.6
     - 595.2
     - 20.3
   * - 100
     - 686.3
     - 586.9
     - 99.4
   * - 1000
     - 1590.0
     - 589.1
     - 1000.8

UP - DN follows the delay within 0.6 ps down to 5 ps, so the detector shows no
dead zone at that step. Both pulses are at least 0.58 ns wide at tt and 0.83 ns
at ss_hot, and each reaches VDD. With EN low, UP and DN stay below 6 mV. The
linearity at ss_hot matches tt within 0.6 ps over the same delays.

.. list-table:: cp_pfd, VCTL held
   :header-rows: 1

   * - Corner
     - VCTL (V)
     - Up (uA)
     - Down (uA)
     - EN low (nA)
   * - tt
     - 0.35
     - 97.6
     - 95.4
     - 0.18
   * - tt
     - 0.6
     - 97.2
     - 100.7
     - 0.09
   * - tt
     - 0.85
     - 94.7
     - 101.6
     - 0.02
   * - ss_hot
     - 0.35
     - 93.1
     - 93.8
     - 0.83
   * - ss_hot
     - 0.6
     - 92.7
     - 98.0
     - 0.51
   * - ss_hot
     - 0.85
     - 88.0
     - 98.7
     - 0.23

.. list-table:: Power at tt, 5.4 Gb/s, IBIAS excluded
   :header-rows: 1

   * - Block
     - VCC
     - VDD
     - Total
   * - cp_hogge
     - 68.5 uA
     - 12.5 uA
     - 0.19 mW
   * - cp_pfd, idle
     - 0
     - 99 uA
     - 0.12 mW
   * - pfd and cp_pfd, 135 MHz, zero phase error
     - 0
     - 158 uA
     - 0.19 mW
   * - loop_filter
     - 0
     - 0
     - 0

Each block also sinks the 100 uA that ``bias_gen`` pushes into its IBIAS.

Design notes
------------

These are the problems met while the pump was designed, with their cause and
the fix.

- A thick-oxide PMOS diode of W/L = 4 um/4 um needed 1.5 V of Vsg at 10 uA,
  which would have put the collectors about 0.5 V below the bases. A short,
  wide thick-oxide device fits the headroom but matches half as well as thin
  oxide (4.5 against 2.2 mV um in the kit's mismatch model). The collector
  diodes are thin-oxide PMOS in an n-well at VCC, and a thick-oxide cascode
  takes the rest of the drop down to VCTL.
- With plain NMOS tails the tails sat at 0.89 V and the sink at VCTL. Channel
  length modulation made the reference current 5% larger than the sink, a net
  311 nA at lock (about 23 ps). Cascodes that hold the tails and the sink at
  the same drain voltage fixed it.
- The first tail cascodes were as wide as the sink's (128 um a unit). Their
  drain capacitance on the emitter nodes stored far more charge per edge than
  one pulse carries (about 2 fC), and it moved the lock point by 117 nA (about
  8 ps) against the static figure. Narrow tail cascodes (2 um a unit) brought
  the dynamic error down to 10 to 15 nA.
- A plain NMOS cascode on the sink still let the sink's drain move by 20 mV
  over VCTL 0.35 to 0.85 V, which changed the sink by 0.7%. Thin-oxide NMOS
  in weak inversion has little intrinsic gain here. Regulated cascodes with a
  one-transistor amplifier on the sink and on each tail hold every drain at the
  amplifier's Vgs, within 1 mV over the range.
- The sink cascode was first as wide as its replica, while the tail cascodes
  were narrow, so the regulating amplifiers' drains sat 0.3 V apart and their
  drain-induced barrier lowering put 1% between tail and sink at ss_hot. The
  sink cascode now has the tail cascodes' current density.
- A mismatch run of 20 samples at tt (static estimate from two operating
  points) gave 3.0 ps of offset sigma with 1:2 mirrors and 5 uA tail units, of
  which the up mirror made 2.5 ps. Running the tails at four times the pump
  current, with a 1:4 mirror and units of 1.5 times the area, cut the sigma to
  2.1 ps and kept the mirror pole at 61 MHz (tt).
- With every fix above, each corner still locked 1.0 to 1.9 ps late, because
  the steering pairs lose their base current (0.1 to 0.3%) and the pairs add
  about 12 nA of dynamic error at lock. The sink unit is 0.33% narrower than a
  tail unit, which brings every corner within 0.5 ps.
- At ss_cold an operating point of ``cp_hogge`` with ideal sources straight on
  the npn bases can fail to converge, both under gmin and source stepping. Drive
  the inputs through a source impedance (100 ohm in the benches), as
  ``pd_hogge``'s emitter followers do in the lane.
- The thin-oxide reset switch leaked 8 nA at 105 C with VCTL at 0.85 V, worth
  0.6 ps of phase offset. The switch is now thick oxide and leaks 1.4 pA.

Open items
----------

- The mirror pole of the phase pump is 61 MHz at tt and 44 MHz at ss_hot. The
  loop model should carry it beside the filter's own pole near 40 MHz.
- The offset sigma from the pump's mismatch is about 2.1 ps before the
  detector's own share, against the specification's 10 ps limit with mismatch.
- The PFD's outputs overshoot VDD by about 80 mV for some tens of picoseconds
  when both flops are cleared, because two inputs of the output NAND rise
  together.
