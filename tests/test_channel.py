"""Channel model tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"
sys.path.insert(0, str(ROOT / "channel"))

import make_channel  # noqa: E402

UI = 185.19e-12
EDGE = 20e-12
PULSE_START = 100e-12
F_NYQUIST = 2.7e9
F_STEP = 50e6
F_MAX = 100e9
UPSAMPLE = 4
LOSS_LOW_DB = 13.5
LOSS_HIGH_DB = 14.5
PEAK_TOLERANCE = 0.03
RMS_TOLERANCE = 0.02
RMS_WINDOW = (0.5e-9, 5e-9)

DECK = """* Channel {name}
.include {channel}

VSP sourcep 0 {source_p}
VSN sourcen 0 {source_n}
RSP sourcep inp 50
RSN sourcen inn 50

XCHANNEL inp inn outp outn channel

RLP outp 0 50
RLN outn 0 50

.control
{commands}
.endc

.end
"""

AC_SOURCE = ("dc 0 ac 0.5", "dc 0 ac 0.5 180")


@pytest.fixture(scope="module")
def simulator():
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        pytest.fail("SPICE_USERINIT_DIR is not set; point it at the folder holding the .spiceinit")
    if not (Path(folder) / ".spiceinit").is_file():
        pytest.fail(f"no .spiceinit in SPICE_USERINIT_DIR ({folder})")
    if not CHANNEL.is_file():
        pytest.fail(f"channel netlist missing: {CHANNEL}")
    return executable, folder


def run_deck(simulator, folder, name, source, commands, outputs):
    """Run one deck in folder and return the wrdata tables it wrote."""
    executable, userinit = simulator
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, channel=CHANNEL, source_p=source[0], source_n=source[1],
                                commands=commands))
    print(f"running ngspice on {deck.name}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=userinit)
    result = subprocess.run([executable, "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed on {name}:\n{result.stderr[-2000:]}"

    tables = []
    for output in outputs:
        path = folder / output
        assert path.is_file(), f"ngspice wrote no {output}; see {name}.log"
        table = np.loadtxt(path, ndmin=2)
        assert table.shape[0] > 0 and np.all(np.isfinite(table)), f"{output} is empty or garbled"
        tables.append(table)
    return tables


def complex_column(table):
    return table[:, 1] + 1j * table[:, 2]


def pulse_spectrum(frequency):
    """Spectrum of the 1 V differential bit: a UI-wide pulse with linear edges."""
    centre = PULSE_START + EDGE / 2 + UI / 2
    return UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) * np.exp(-2j * np.pi * frequency * centre)


def pulse_source(level):
    points = [(0, 0), (PULSE_START, 0), (PULSE_START + EDGE, level), (PULSE_START + UI, level),
              (PULSE_START + UI + EDGE, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def loss_db(table):
    # output over a 1 V differential source, doubled for the 50 ohm divider
    return -20 * np.log10(np.abs(2 * complex_column(table)))


def test_loss_at_nyquist_and_slope(simulator, tmp_path):
    commands = "\n".join([
        f"ac lin 1 {F_NYQUIST:g} {F_NYQUIST:g}",
        "let h = v(outp) - v(outn)",
        "wrdata nyquist.txt h",
        "ac dec 40 1e7 1e10",
        "let h = v(outp) - v(outn)",
        "wrdata sweep.txt h",
    ])
    nyquist, sweep = run_deck(simulator, tmp_path, "loss", AC_SOURCE, commands, ["nyquist.txt", "sweep.txt"])

    loss = loss_db(nyquist)[0]
    print(f"loss at 2.7 GHz: {loss:.3f} dB")
    assert abs(nyquist[0, 0] - F_NYQUIST) < 1.0
    assert LOSS_LOW_DB <= loss <= LOSS_HIGH_DB

    frequency = sweep[:, 0]
    sweep_loss = loss_db(sweep)
    print(f"loss from {sweep_loss[0]:.2f} dB at 10 MHz to {sweep_loss[-1]:.2f} dB at 10 GHz")
    assert frequency[0] == pytest.approx(1e7) and frequency[-1] == pytest.approx(1e10)
    assert np.all(np.diff(sweep_loss) > 0), "loss falls somewhere between 10 MHz and 10 GHz"


def test_pulse_matches_inverse_fft(simulator, tmp_path):
    points = int(round(F_MAX / F_STEP)) + 1
    period = 1 / F_STEP
    ac_commands = "\n".join([
        f"ac lin {points} 0 {F_MAX:g}",
        "let h = v(outp) - v(outn)",
        "wrdata response.txt h",
    ])
    (response,) = run_deck(simulator, tmp_path, "response", AC_SOURCE, ac_commands, ["response.txt"])
    tran_commands = "\n".join([
        f"tran 1e-12 {period:g} 0 1e-12",
        "let y = v(outp) - v(outn)",
        "wrdata pulse.txt y",
    ])
    source = (pulse_source(0.5), pulse_source(-0.5))
    (pulse,) = run_deck(simulator, tmp_path, "pulse", source, tran_commands, ["pulse.txt"])

    # predict the pulse from S21
    frequency = response[:, 0]
    assert len(frequency) == points and frequency[0] == 0.0
    assert np.allclose(np.diff(frequency), F_STEP, rtol=1e-6)
    samples = 2 * (points - 1) * UPSAMPLE
    predicted = samples * F_STEP * np.fft.irfft(complex_column(response) * pulse_spectrum(frequency), samples)
    time = np.arange(samples) / (samples * F_STEP)

    # compare on the same time grid
    assert pulse[-1, 0] >= 0.999 * period, "transient stopped early"
    simulated = np.interp(time, pulse[:, 0], pulse[:, 1])
    peak = predicted.max()
    peak_error = simulated.max() / peak - 1
    window = (time >= RMS_WINDOW[0]) & (time < RMS_WINDOW[1])
    rms_error = np.sqrt(np.mean((simulated[window] - predicted[window]) ** 2)) / peak
    print(f"pulse peak {peak * 1e3:.1f} mV at {time[predicted.argmax()] * 1e9:.3f} ns, "
          f"peak error {peak_error * 100:.2f}%, RMS error {rms_error * 100:.2f}% of peak")

    assert peak > 0.05, "pulse response too small to compare"
    assert abs(peak_error) < PEAK_TOLERANCE
    assert rms_error < RMS_TOLERANCE


def test_netlist_matches_generator(simulator, tmp_path):
    commands = "\n".join([
        "ac dec 10 1e7 1e10",
        "let h = v(outp) - v(outn)",
        "let r = 2 * (v(inp) - v(inn)) - 1",
        "wrdata match.txt h r",
    ])
    (table,) = run_deck(simulator, tmp_path, "match", AC_SOURCE, commands, ["match.txt"])
    frequency = table[:, 0]
    simulated_s21 = 2 * complex_column(table)
    simulated_s11 = table[:, 4] + 1j * table[:, 5]

    # compare the netlist with the generator's own chain model
    channel = make_channel.design()
    s21_error = np.max(np.abs(simulated_s21 - channel.s21(frequency)))
    s11_error = np.max(np.abs(simulated_s11 - channel.s11(frequency)))
    print(f"largest difference from the generator: S21 {s21_error:.2e}, S11 {s11_error:.2e}")
    assert s21_error < 2e-3
    assert s11_error < 2e-3


def test_connector_reflects_as_a_capacitance():
    frequency = np.array([1e8, 1e9, 2.7e9])
    connector = make_channel.Connector(c_cable=0.0, l_pin=0.0, c_board=0.5e-12)
    channel = make_channel.design()
    channel.connector = connector
    alone = channel.s11(frequency, ("connector",))
    admittance = 2j * np.pi * frequency * 0.5e-12 * make_channel.Z0
    print(f"shunt 0.5 pF reflects {np.abs(alone[-1]):.4f} at 2.7 GHz")
    assert np.allclose(alone, -admittance / (2 + admittance), rtol=1e-9)

    # the real connector reflects less than its capacitance alone, because the pin adds inductance
    channel.connector = make_channel.CONNECTOR
    assert 0.1 < np.abs(channel.s11(2.7e9, ("connector",)))[0] < np.abs(alone[-1])


def test_cable_loss_is_mostly_skin_and_trace_loss_mostly_dielectric():
    channel = make_channel.design()
    cable_skin, cable_dielectric = make_channel.loss_split(channel.cable, F_NYQUIST)
    trace_skin, trace_dielectric = make_channel.loss_split(channel.trace, F_NYQUIST)
    print(f"cable skin {cable_skin:.2f} dB, dielectric {cable_dielectric:.2f} dB; "
          f"trace skin {trace_skin:.2f} dB, dielectric {trace_dielectric:.2f} dB")
    assert cable_skin > 2 * cable_dielectric
    assert trace_dielectric > 2 * trace_skin
    assert abs(make_channel.db(channel.s21(F_NYQUIST))[0] - make_channel.LOSS_TARGET_DB) < 1e-3
