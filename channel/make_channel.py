#!/usr/bin/env python3
"""Channel model generator."""

import argparse
import math
from pathlib import Path

import numpy as np

Z0 = 50.0
F_NYQUIST = 2.7e9
LOSS_TARGET_DB = 14.0
SKIN_SHARE = 0.45
R_DC = 2.0
LADDER_DELAY = 0.1e-9
LINE_DELAY = 1.0e-9
SECTIONS = 16
SKIN_BRANCHES = 6
DIELECTRIC_BRANCHES = 6
POLE_LOW = 3e6
POLE_HIGH = 1e11
FIT_LOW = 1e7
FIT_HIGH = 3e10
DIGITS = 6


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


class Ladder:
    """Element values of one side of the channel."""

    def __init__(self, skin_scale, dielectric_scale):
        skin_poles, skin_weights = fit_skin()
        dielectric_poles, dielectric_weights = fit_dielectric()

        # per-section series elements
        self.r_series = round_value(R_DC / SECTIONS)
        self.l_series = round_value(Z0 * LADDER_DELAY / SECTIONS)
        self.skin = []
        for pole, weight in zip(skin_poles, skin_weights):
            resistance = skin_scale * weight / SECTIONS
            inductance = resistance / (2 * math.pi * pole)
            self.skin.append((round_value(resistance), round_value(inductance)))

        # full shunt elements, halved at both ends
        self.c_shunt = LADDER_DELAY / Z0 / SECTIONS
        self.dielectric = []
        for pole, weight in zip(dielectric_poles, dielectric_weights):
            conductance = dielectric_scale * weight / SECTIONS
            capacitance = conductance / (2 * math.pi * pole)
            self.dielectric.append((1 / conductance, capacitance))

    def shunt_elements(self, share):
        capacitance = round_value(self.c_shunt * share)
        branches = [(round_value(r / share), round_value(c * share)) for r, c in self.dielectric]
        return capacitance, branches

    def series_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        impedance = self.r_series + 1j * omega * self.l_series
        for resistance, inductance in self.skin:
            impedance = impedance + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
        return impedance

    def shunt_admittance(self, frequency, share):
        omega = 2 * math.pi * frequency
        capacitance, branches = self.shunt_elements(share)
        admittance = 1j * omega * capacitance
        for resistance, branch_capacitance in branches:
            admittance = admittance + 1 / (resistance + 1 / (1j * omega * branch_capacitance))
        return admittance

    def s21(self, frequency):
        """Insertion gain between 50 ohm ports, delay line excluded."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        a = np.ones_like(frequency, dtype=complex)
        b = np.zeros_like(a)
        c = np.zeros_like(a)
        d = np.ones_like(a)

        def shunt(a, b, c, d, admittance):
            return a + b * admittance, b, c + d * admittance, d

        def series(a, b, c, d, impedance):
            return a, a * impedance + b, c, c * impedance + d

        a, b, c, d = shunt(a, b, c, d, self.shunt_admittance(frequency, 0.5))
        z = self.series_impedance(frequency)
        for section in range(SECTIONS):
            share = 0.5 if section == SECTIONS - 1 else 1.0
            a, b, c, d = series(a, b, c, d, z)
            a, b, c, d = shunt(a, b, c, d, self.shunt_admittance(frequency, share))
        return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(ladder, frequency):
    return -20 * np.log10(np.abs(ladder.s21(frequency)))


def scales(factor):
    """Skin and dielectric scales that would give the target loss on a matched low-loss line."""
    nepers = LOSS_TARGET_DB / (20 / math.log(10))
    skin_scale = factor * SKIN_SHARE * nepers * 2 * Z0 / math.sqrt(2)
    dielectric_scale = factor * (1 - SKIN_SHARE) * nepers * 2 / Z0
    return skin_scale, dielectric_scale


def design():
    """Scale both losses together until the ladder meets the target at the Nyquist frequency."""
    low, high = 0.3, 3.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loss_db(Ladder(*scales(middle)), F_NYQUIST)[0] > LOSS_TARGET_DB:
            high = middle
        else:
            low = middle
    ladder = Ladder(*scales(0.5 * (low + high)))
    reached = loss_db(ladder, F_NYQUIST)[0]
    if abs(reached - LOSS_TARGET_DB) > 1e-3:
        raise ValueError(f"loss scaling stopped at {reached:.3f} dB")
    return ladder


def side_lines(ladder, side, port_in, port_out):
    lines = []
    shunt_nodes = [port_in] + [f"{side}{n}" for n in range(1, SECTIONS + 1)]

    for section in range(SECTIONS):
        start = shunt_nodes[section]
        end = shunt_nodes[section + 1]
        prefix = f"{side}{section + 1}"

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
        name = f"{side}{index}"
        capacitance, branches = ladder.shunt_elements(share)
        lines.append(f"C{name} {node} 0 {capacitance:g}")
        for branch, (resistance, branch_capacitance) in enumerate(branches):
            lines.append(f"R{name}d{branch} {node} {name}d{branch} {resistance:g}")
            lines.append(f"C{name}d{branch} {name}d{branch} 0 {branch_capacitance:g}")

    # delay line
    lines.append(f"T{side} {shunt_nodes[-1]} 0 {port_out} 0 Z0={Z0:g} TD={LINE_DELAY:g} rel=10")
    return lines


def netlist(ladder):
    predicted = loss_db(ladder, F_NYQUIST)[0]
    lines = [
        "* Channel model",
        "* Generated by channel/make_channel.py, edit the generator and run it again",
        f"* {SECTIONS} RLGC sections of {LADDER_DELAY * 1e12:g} ps in all, then a {LINE_DELAY * 1e9:g} ns lossless line",
        f"* predicted differential loss {predicted:.3f} dB at {F_NYQUIST / 1e9:g} GHz",
        "",
        ".subckt channel INP INN OUTP OUTN",
        "",
        "* positive side",
    ]
    lines += side_lines(ladder, "p", "INP", "OUTP")
    lines += ["", "* negative side"]
    lines += side_lines(ladder, "n", "INN", "OUTN")
    lines += ["", ".ends channel", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the channel subcircuit.")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("channel.sp"))
    arguments = parser.parse_args()

    print("fitting skin and dielectric branches")
    ladder = design()
    for frequency in (1e8, 1e9, F_NYQUIST, 5.4e9, 1e10):
        print(f"loss at {frequency / 1e9:6.2f} GHz: {loss_db(ladder, frequency)[0]:6.2f} dB")

    arguments.output.write_text(netlist(ladder))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
