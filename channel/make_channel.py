#!/usr/bin/env python3
"""Channel model generator."""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

Z0 = 50.0
F_NYQUIST = 2.7e9
LOSS_TARGET_DB = 14.0
SECTIONS = 10
SKIN_BRANCHES = 6
DIELECTRIC_BRANCHES = 6
POLE_LOW = 3e6
POLE_HIGH = 1e11
FIT_LOW = 1e7
FIT_HIGH = 3e10
DIGITS = 6


@dataclass(frozen=True)
class Segment:
    """One lossy stretch of line, held as a short RLGC ladder for the loss and a lossless line for the delay."""

    name: str
    r_dc: float
    loss_share: float
    skin_share: float
    ladder_delay: float
    line_delay: float


@dataclass(frozen=True)
class Connector:
    """Lumped discontinuity of footprint capacitance on each side of the pin inductance."""

    c_cable: float
    l_pin: float
    c_board: float


# Transmitter side first. The cable's loss is mostly skin effect in its copper, the board trace's
# mostly the laminate's dielectric loss. The connector's pin inductance sits between the excess
# capacitances of its footprints, and as a whole it looks like about 32 ohm for 19 ps, so it reflects.
CABLE = Segment("cable", r_dc=0.5, loss_share=0.45, skin_share=0.8, ladder_delay=50e-12, line_delay=0.45e-9)
CONNECTOR = Connector(c_cable=0.1e-12, l_pin=0.6e-9, c_board=0.5e-12)
TRACE = Segment("trace", r_dc=1.5, loss_share=0.55, skin_share=0.3, ladder_delay=50e-12, line_delay=0.55e-9)


def fit_frequencies():
    return np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 200)


def pole_frequencies(count):
    return np.logspace(math.log10(POLE_LOW), math.log10(POLE_HIGH), count)


def first_order(frequency, pole):
    ratio = 1j * frequency / pole
    return ratio / (1 + ratio)


def solve_positive(matrix, target):
    weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if np.any(weights <= 0):
        raise ValueError("fit gave a non-positive element; move the poles")
    return weights


def fit_skin():
    """Parallel R-L pairs in series whose sum follows sqrt(f)(1+j), 1 ohm at the Nyquist frequency."""
    frequency = fit_frequencies()
    poles = pole_frequencies(SKIN_BRANCHES)
    target = np.sqrt(frequency / F_NYQUIST) * (1 + 1j)
    basis = np.array([first_order(frequency, pole) for pole in poles]).T
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    rhs = np.concatenate([target.real * weight, target.imag * weight])
    return poles, solve_positive(matrix, rhs)


def fit_dielectric():
    """Series R-C shunt branches whose conductance follows f, 1 S at the Nyquist frequency."""
    frequency = fit_frequencies()
    poles = pole_frequencies(DIELECTRIC_BRANCHES)
    target = frequency / F_NYQUIST
    basis = np.array([first_order(frequency, pole).real for pole in poles]).T
    weight = 1 / target
    return poles, solve_positive(basis * weight[:, None], target * weight)


def round_value(value):
    return float(f"{value:.{DIGITS}g}")


# two-port chain matrices, one row of (A, B, C, D) per frequency

def identity(frequency):
    ones = np.ones_like(frequency, dtype=complex)
    return np.array([ones, 0 * ones, 0 * ones, ones])


def cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return np.array([a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2])


def series(impedance):
    ones = np.ones_like(impedance)
    return np.array([ones, impedance, 0 * ones, ones])


def shunt(admittance):
    ones = np.ones_like(admittance)
    return np.array([ones, 0 * ones, admittance, ones])


def lossless_line(frequency, delay):
    angle = 2 * np.pi * frequency * delay
    return np.array([np.cos(angle), 1j * Z0 * np.sin(angle), 1j * np.sin(angle) / Z0, np.cos(angle) + 0j])


class Ladder:
    """Element values of one segment's RLGC ladder on one side."""

    def __init__(self, segment, skin_scale, dielectric_scale):
        skin_poles, skin_weights = fit_skin()
        dielectric_poles, dielectric_weights = fit_dielectric()
        self.segment = segment

        # per-section series elements
        self.r_series = round_value(segment.r_dc / SECTIONS)
        self.l_series = round_value(Z0 * segment.ladder_delay / SECTIONS)
        self.skin = []
        for pole, weight in zip(skin_poles, skin_weights):
            resistance = skin_scale * weight / SECTIONS
            inductance = resistance / (2 * math.pi * pole)
            self.skin.append((round_value(resistance), round_value(inductance)))

        # full shunt elements, halved at both ends
        self.c_shunt = segment.ladder_delay / Z0 / SECTIONS
        self.dielectric = []
        for pole, weight in zip(dielectric_poles, dielectric_weights):
            conductance = dielectric_scale * weight / SECTIONS
            capacitance = conductance / (2 * math.pi * pole)
            self.dielectric.append((1 / conductance, capacitance))

    def shunt_elements(self, share):
        capacitance = round_value(self.c_shunt * share)
        branches = [(round_value(r / share), round_value(c * share)) for r, c in self.dielectric]
        return capacitance, branches

    def series_impedance(self, frequency, skin=True):
        omega = 2 * np.pi * frequency
        impedance = self.r_series + 1j * omega * self.l_series
        if skin:
            for resistance, inductance in self.skin:
                impedance = impedance + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
        return impedance

    def shunt_admittance(self, frequency, share, dielectric=True):
        omega = 2 * np.pi * frequency
        capacitance, branches = self.shunt_elements(share)
        admittance = 1j * omega * capacitance
        if dielectric:
            for resistance, branch_capacitance in branches:
                admittance = admittance + 1 / (resistance + 1 / (1j * omega * branch_capacitance))
        return admittance

    def chain(self, frequency, skin=True, dielectric=True):
        matrix = shunt(self.shunt_admittance(frequency, 0.5, dielectric))
        z = self.series_impedance(frequency, skin)
        for section in range(SECTIONS):
            share = 0.5 if section == SECTIONS - 1 else 1.0
            matrix = cascade(matrix, series(z))
            matrix = cascade(matrix, shunt(self.shunt_admittance(frequency, share, dielectric)))
        return matrix


class Channel:
    """One side of the channel: cable, connector and board trace, each with its delay line."""

    def __init__(self, factor):
        self.factor = factor
        self.cable = Ladder(CABLE, *scales(CABLE, factor))
        self.trace = Ladder(TRACE, *scales(TRACE, factor))
        self.connector = CONNECTOR

    def connector_chain(self, frequency):
        omega = 2 * np.pi * frequency
        matrix = shunt(1j * omega * self.connector.c_cable)
        matrix = cascade(matrix, series(1j * omega * self.connector.l_pin))
        return cascade(matrix, shunt(1j * omega * self.connector.c_board))

    def chain(self, frequency, parts=("cable", "connector", "trace")):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        matrix = identity(frequency)
        for part in parts:
            if part == "connector":
                matrix = cascade(matrix, self.connector_chain(frequency))
                continue
            ladder = getattr(self, part)
            matrix = cascade(matrix, ladder.chain(frequency))
            matrix = cascade(matrix, lossless_line(frequency, ladder.segment.line_delay))
        return matrix

    def s21(self, frequency, parts=("cable", "connector", "trace")):
        a, b, c, d = self.chain(frequency, parts)
        return 2 / (a + b / Z0 + c * Z0 + d)

    def s11(self, frequency, parts=("cable", "connector", "trace")):
        a, b, c, d = self.chain(frequency, parts)
        return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)


def scales(segment, factor):
    """Skin and dielectric scales that give the segment's share of the target on a matched line."""
    nepers = factor * segment.loss_share * LOSS_TARGET_DB / (20 / math.log(10))
    skin_scale = segment.skin_share * nepers * 2 * Z0
    dielectric_scale = (1 - segment.skin_share) * nepers * 2 / Z0
    return skin_scale, dielectric_scale


def db(gain):
    return -20 * np.log10(np.abs(gain))


def design():
    """Scale every loss together until the whole channel meets the target at the Nyquist frequency."""
    low, high = 0.3, 3.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if db(Channel(middle).s21(F_NYQUIST))[0] > LOSS_TARGET_DB:
            high = middle
        else:
            low = middle
    channel = Channel(0.5 * (low + high))
    reached = db(channel.s21(F_NYQUIST))[0]
    if abs(reached - LOSS_TARGET_DB) > 1e-3:
        raise ValueError(f"loss scaling stopped at {reached:.3f} dB")
    return channel


def loss_split(ladder, frequency):
    """Skin and dielectric loss of one ladder in dB, each alone in 50 ohm."""
    def alone(skin, dielectric):
        a, b, c, d = ladder.chain(np.atleast_1d(frequency), skin, dielectric)
        return db(2 / (a + b / Z0 + c * Z0 + d))[0]
    base = alone(False, False)
    return alone(True, False) - base, alone(False, True) - base


def ladder_lines(ladder, side, port_in, port_out):
    lines = []
    tag = f"{side}{ladder.segment.name[0]}"
    shunt_nodes = [port_in] + [f"{tag}{n}" for n in range(1, SECTIONS + 1)]

    for section in range(SECTIONS):
        start = shunt_nodes[section]
        end = shunt_nodes[section + 1]
        prefix = f"{tag}{section + 1}"

        # series resistance, inductance and skin pairs
        lines.append(f"R{prefix}dc {start} {prefix}a {ladder.r_series:g}")
        lines.append(f"L{prefix} {prefix}a {prefix}s0 {ladder.l_series:g}")
        for index, (resistance, inductance) in enumerate(ladder.skin):
            node_from = f"{prefix}s{index}"
            node_to = end if index == len(ladder.skin) - 1 else f"{prefix}s{index + 1}"
            lines.append(f"R{prefix}s{index} {node_from} {node_to} {resistance:g}")
            lines.append(f"L{prefix}s{index} {node_from} {node_to} {inductance:g}")

    # shunt capacitance and dielectric branches
    for index, node in enumerate(shunt_nodes):
        share = 0.5 if index in (0, SECTIONS) else 1.0
        name = f"{tag}{index}"
        capacitance, branches = ladder.shunt_elements(share)
        lines.append(f"C{name} {node} 0 {capacitance:g}")
        for branch, (resistance, branch_capacitance) in enumerate(branches):
            lines.append(f"R{name}d{branch} {node} {name}d{branch} {resistance:g}")
            lines.append(f"C{name}d{branch} {name}d{branch} 0 {branch_capacitance:g}")

    # delay line
    line_delay = ladder.segment.line_delay
    lines.append(f"T{tag} {shunt_nodes[-1]} 0 {port_out} 0 Z0={Z0:g} TD={line_delay:g} rel=10")
    return lines


def connector_lines(connector, side, port_in, port_out):
    return [
        f"C{side}kc {port_in} 0 {connector.c_cable:g}",
        f"L{side}k {port_in} {port_out} {connector.l_pin:g}",
        f"C{side}kb {port_out} 0 {connector.c_board:g}",
    ]


def side_lines(channel, side, port_in, port_out):
    cable_end = f"{side}cable"
    trace_start = f"{side}board"
    lines = [f"* {'positive' if side == 'p' else 'negative'} side, cable"]
    lines += ladder_lines(channel.cable, side, port_in, cable_end)
    if channel.connector is None:
        trace_start = cable_end
    else:
        lines += ["", "* connector"]
        lines += connector_lines(channel.connector, side, cable_end, trace_start)
    lines += ["", "* board trace"]
    lines += ladder_lines(channel.trace, side, trace_start, port_out)
    return lines


def netlist(channel):
    connector = channel.connector
    parts = ("cable", "trace") if connector is None else ("cable", "connector", "trace")
    predicted = db(channel.s21(F_NYQUIST, parts))[0]
    if connector is None:
        connector_line = "* no connector"
    else:
        connector_line = (f"* connector: {connector.c_cable * 1e12:g} pF, {connector.l_pin * 1e9:g} nH, "
                          f"{connector.c_board * 1e12:g} pF")
    lines = [
        "* Channel model",
        "* Generated by channel/make_channel.py, edit the generator and run it again",
        f"* cable: {SECTIONS} RLGC sections of {CABLE.ladder_delay * 1e12:g} ps in all, "
        f"then a {CABLE.line_delay * 1e9:g} ns lossless line",
        connector_line,
        f"* board trace: {SECTIONS} RLGC sections of {TRACE.ladder_delay * 1e12:g} ps in all, "
        f"then a {TRACE.line_delay * 1e9:g} ns lossless line",
        f"* predicted differential loss {predicted:.3f} dB at {F_NYQUIST / 1e9:g} GHz",
        "",
        ".subckt channel INP INN OUTP OUTN",
        "",
    ]
    lines += side_lines(channel, "p", "INP", "OUTP")
    lines += [""]
    lines += side_lines(channel, "n", "INN", "OUTN")
    lines += ["", ".ends channel", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the channel subcircuit.")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("channel.sp"))
    arguments = parser.parse_args()

    print("fitting skin and dielectric branches")
    channel = design()
    for frequency in (1e8, 1e9, F_NYQUIST, 5.4e9, 1e10):
        print(f"loss at {frequency / 1e9:6.2f} GHz: {db(channel.s21(frequency))[0]:6.2f} dB")

    # report each part at the Nyquist frequency
    for ladder in (channel.cable, channel.trace):
        skin, dielectric = loss_split(ladder, F_NYQUIST)
        whole = db(channel.s21(F_NYQUIST, (ladder.segment.name,)))[0]
        print(f"{ladder.segment.name}: {whole:.2f} dB at 2.7 GHz, skin {skin:.2f} dB, dielectric {dielectric:.2f} dB")
    connector_loss = db(channel.s21(F_NYQUIST, ("connector",)))[0]
    connector_return = db(channel.s11(F_NYQUIST, ("connector",)))[0]
    print(f"connector: {connector_loss:.2f} dB loss, {connector_return:.1f} dB return loss at 2.7 GHz")

    arguments.output.write_text(netlist(channel))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
