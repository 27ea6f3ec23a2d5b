CTLE and bias generator
=======================

The receive path equalises the channel with two identical ``ctle`` stages in series. Each stage is an npn13G2
pair with split tails. The emitters are joined by an rppd resistor, which sets the low-frequency gain, and by a
cap_cmim capacitor, which shorts it at high frequency. Two hv NMOS sinks, mirrored 18 to 1 from the stage's own
diode on ``IBIAS``, carry 1.8 mA each at tt. The rppd loads hang from VCC, so the outputs sit at top level. A
fully switched side takes both tails and drops about 0.24 V, and peaking on fast edges carries it to about 0.28 V.

The first stage takes its common mode from VTERM through the pads' termination. The second takes the first
stage's top-level outputs. The same subcircuit serves both, because even the first stage's emitters (about 0.96 V
at ss_cold) leave the sinks in saturation.

CTLE stage
----------

=========== ========= =====================================================================
Port        Direction Use
=========== ========= =====================================================================
INP, INN    in        data, common mode at VTERM (first stage) or top level (second stage)
OUTP, OUTN  out       data at top level, rppd loads to VCC
IBIAS       in        100 uA from bias_gen into the stage's diode-connected hv NMOS
VCC         supply    2.5 V
VDD         supply    not used, kept for the lane's port order
VSS         supply    ground
=========== ========= =====================================================================

============================== ============================================================
Element                        Value
============================== ============================================================
Input pair                     npn13G2, Nx=8
Load                           rppd 8.8 um x 2 um, about 67 ohm a side
Degeneration                   rppd 4 um x 0.7 um (about 63 ohm) and cap_cmim 48 um x 48 um
                               (3.5 pF), between the emitters
Tails                          two hv NMOS sinks of 18 x 2.5 um / 0.5 um
Supply current                 3.6 mA at tt
============================== ============================================================

The zero lies near 0.7 GHz. Each stage gives 6 to 8 dB at 2.7 GHz over its low-frequency gain at every corner,
and the response keeps rising slowly to 4 GHz.

Bias generator
--------------

``bias_gen`` builds a bandgap-like voltage VBG and forces it across an rppd resistor, so every output current is
VBG/R. A CML stage's swing I R then follows its own rppd load instead of the sheet resistance.

A PTAT core (Q1 and an eight-times Q2 under a PMOS mirror) gives about 20 uA. A mirrored copy of it flows
through R3 and the diode Q5, and the sum VBG is about 1.04 V within 0.5% from -40 C to 105 C at every corner. A
two-stage amplifier forces VBG onto R4 through MPO, with Miller compensation across MPO. MPO's gate line drives
the 16 PMOS outputs.

VTERM and VCCL are each a replica pair. The reference current drops the wanted voltage across an rppd from VCC
and feeds a diode-connected hv PMOS. An equal resistor and a follower PMOS on the same gate then hold the output
at the same voltage, with a cap_cmim decoupling capacitor. The follower sinks current, so the output can source
the first stage's base current (VTERM) or absorb the level shifter's current (VCCL).

The start-up device MNS pulls the mirror gates down until VBG rises, and then KS falls and releases it.

=========== ========= =====================================================================
Port        Direction Use
=========== ========= =====================================================================
IB0..IB15   out       100 uA each at tt, sourced from VCC, into a block's diode at 0.5 V to
                      VCC - 0.5 V
VTERM       out       VCC - 0.55 V, termination common mode and first CTLE stage bias
VCCL        out       VCC - 1.2 V, gate rail of the band switches
VDD         supply    not used, kept for the lane's port order
VCC, VSS    supply    2.5 V and ground
=========== ========= =====================================================================

VTERM has about 1.1 kOhm of output resistance at low frequency and 15 pF of decoupling, so it is below 11 ohm
above 1 GHz. Every extra 10 uA drawn from VTERM lowers it by about 11 mV. VCCL has about 0.85 kOhm and 3.8 pF,
and its nominal value already includes the level shifter's 50 uA. An output holds its current within 2% from 0.5 V
up to VCC - 0.5 V.

Testbench
---------

``benches/ctle.sp`` drives the two stages with the real bias generator. The source is 50 ohm a side around VTERM
with 200 fF of pad capacitance per side, and the second stage drives 20 fF per side for the detector's data
input. The transient uses 64 bits of PRBS7 at 5.4 Gb/s and 200 mVppd with 30 ps edges. A second bias generator
on supplies that ramp over 1 us checks start-up in the same run.

====================== ========================================================================
Figure                 Meaning
====================== ========================================================================
gain_dc_db             differential gain of both stages at 1 MHz, from the source's open-circuit
                       voltage
gain_2g7_db            the same at 2.7 GHz
gain_4g_db             the same at 4 GHz
peaking_db             gain_2g7_db less gain_dc_db
vce_max_v, vbc_max_v   worst Vce and Vbc over every HBT of both stages and the bias generator,
                       from the operating point and the transient (must stay at or below 1.6 V
                       and 0.3 V)
out_swing_mvppd        peak-to-peak differential output over the transient
startup_ib_2us_ua      IB0 of the ramped bias generator 1 us after the ramp ends
startup_release_v      the start-up gate KS at the end of the run (near 0 V once released)
====================== ========================================================================

The deck also prints the power of each stage and of the bias generator, IB0 and IB1, the IBIAS pin voltage, the
VTERM and VCCL drops and the ramped generator's final current and VBG.

Results
-------

============================ ========== ========== ========== ==========
Figure                       tt         ss_cold    ff_cold    ss_hot
============================ ========== ========== ========== ==========
gain_dc_db                   4.36       5.29       5.52       3.00
gain_2g7_db                  18.52      21.16      20.87      15.48
gain_4g_db                   19.45      21.78      22.90      15.69
peaking_db                   14.16      15.88      15.35      12.48
peaking per stage (dB)       7.1, 7.1   7.9, 8.0   7.8, 7.6   6.1, 6.4
vce_max_v                    1.340      1.401      1.458      1.271
vbc_max_v                    0.266      0.275      0.285      0.244
out_swing_mvppd              549        556        583        513
ctle1_power_mw               9.01       7.74       10.77      7.56
ctle2_power_mw               9.34       8.07       11.19      7.83
bias_gen_power_mw            5.89       5.08       6.85       5.08
ib0_ua, ib1_ua               100.2      92.3       112.0      90.0
ibias_pin_v                  1.15       1.14       1.04       1.25
VCC - VTERM (V)              0.548      0.535      0.551      0.554
VCC - VCCL (V)               1.179      1.131      1.201      1.159
startup_ib_2us_ua            100.2      92.3       112.0      90.0
============================ ========== ========== ========== ==========

The per-stage peaking comes from an ac run of a copy of the deck and is not a printed figure. The output currents
follow the sheet resistance on purpose. Every output sees the same diode load in the deck, so IB2 to IB15 carry
the same current as IB0. The bias generator's power includes the 4 mW that its 16 outputs
deliver into the blocks' diodes.

Through the channel
-------------------

The stages were also run behind the project's channel model and ``rx_pad``, with the bench transmitter (800 mVppd
from 50 ohm a side, 30 ps edges, 100 nF coupling), PRBS7 at 5.4 Gb/s and 30 fF per side on the second stage. The
eye was folded on the transmitter's bit clock over 148 bits after 32 bits of settling, without jitter.

==================== ========== ========== ========== ==========
Eye                  tt         ss_cold    ff_cold    ss_hot
==================== ========== ========== ========== ==========
pads, height (mV)    4          2          6          1
pads, width (UI)     0.10       0.07       0.11       0.05
CTLE out, height     487 mV     488 mV     516 mV     453 mV
CTLE out, width      0.77 UI    0.77 UI    0.75 UI    0.79 UI
==================== ========== ========== ========== ==========

Note that long runs reach the pads at about 640 mVppd, well above the 200 mVppd of the testbench, because the
channel loses little at low frequency. At ff_cold this run gives 1.454 V of Vce and 0.264 V of Vbc. A
sharp-edged 640 mVppd PRBS7 in the testbench gives 1.467 V and 0.297 V, which is the least margin found.

Design notes
------------

The first stage used Nx=1 devices at 1.8 mA and gave a gain of only 1.3 with the emitters shorted, because
the emitter and base series resistance of the short device dominated 1/gm. Nx=8 raised it to 3.5.

With 90 um sinks, the second stage's Vbc reached 0.32 V on PRBS7 edges at tt. The sinks' drain capacitance
on the emitters let the collector current exceed the tail on fast edges, so the outputs swung about 60 mV past
full switch. Halving the sink fingers to 2.5 um and lowering the load from 73 to 67 ohm brought the worst case to
0.285 V at ff_cold.

R3 was first sized for a 1.2 V bandgap, and VBG then rose by 125 mV from -40 C to 105 C. Q5's Vbe falls more
slowly than assumed because its own current is PTAT, so R3 was halved and VBG settled near 1.04 V.

The first output mirrors had W/L of 8 and about 0.7 V of overdrive, and they lost 10% of their current at
VCC - 0.5 V. W/L of 40 keeps the loss under 2%.

VCCL first took its replica current from a separate PMOS leg into a low-voltage NMOS diode. That leg's drain sat
about 0.7 V lower than MPO's, and the VCCL drop spread by 11% across the corners. The replica sinks now share
the hv NMOS diode whose drain sits near MPO's.

The operating point failed at -40 C with NaN while the ramped generator's supplies started at exactly 0 V,
because the HBT model's self-heating has no defined temperature there. The ramps start at 1 mV.

Note that the core also starts in simulation with MNS disabled, on a 1 us and on a 200 us ramp, from device
leakage and capacitive coupling. The start-up figures therefore show that the generator comes up and that the
start-up device releases, not that MNS alone is needed. MNS is kept so that start-up does not depend on leakage.
