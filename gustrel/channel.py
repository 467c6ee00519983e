"""Lossy channel models: RLGC lines, S21, pulse responses and SPICE ladders."""

import argparse
import functools
import math
import pathlib
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np
import scipy.optimize
import skrf
from skrf.media import DefinedGammaZ0

PORT_IMPEDANCE = 50.0
UNIT_INTERVAL = 312.5e-12
EDGE_TIME = 80e-12
NYQUIST_FREQUENCY = 1.6e9
TARGET_LOSS_DB = {"short": 3.0, "long": 16.0}

# Wideband Debye dielectric corners
DIELECTRIC_LOW_CORNER = 10e6
DIELECTRIC_HIGH_CORNER = 100e9

# Ladder fit band and branch poles. The poles came from a least-squares search over
# the band and suit every line, because the skin and Debye shapes only scale.
FIT_BAND = (30e6, 20e9)
SKIN_POLES = np.array([8.1e6, 75.1e6, 359.6e6, 1.6687e9, 7.9903e9, 73.843e9])
DIELECTRIC_POLES = np.array([33.7e6, 174.3e6, 816.2e6, 3.8277e9, 20.727e9])


class ChannelError(RuntimeError):
    """A channel could not be built, simulated or read back."""


@dataclass(frozen=True)
class LineType:
    """Per-unit-length description of one side of a 100 ohm pair, odd mode."""

    name: str
    impedance: float
    delay_per_metre: float
    resistance_dc: float
    skin_coefficient: float
    loss_tangent: float

    @property
    def inductance(self):
        return self.impedance * self.delay_per_metre

    @property
    def capacitance(self):
        return self.delay_per_metre / self.impedance


@dataclass(frozen=True)
class Segment:
    line: LineType
    length: float

    def __post_init__(self):
        if not math.isfinite(self.length) or self.length <= 0:
            raise ValueError(f"{self.line.name} length must be positive, got {self.length!r}")


@dataclass(frozen=True)
class Channel:
    """Segments in order from the far end. The ladder splits each segment into
    sections of at most section_delay, each holding the loss branches once, and
    each section into LC cells of at most cell_delay."""

    name: str
    segments: tuple
    cell_delay: float
    section_delay: float

    @property
    def delay(self):
        return sum(phase_delay(segment) for segment in self.segments)


# Line types, values per metre
PACKAGE = LineType("package", 50.0, 6.15e-9, 46.0, 7.3e-3, 0.010)
BOARD = LineType("board", 50.0, 6.83e-9, 10.0, 3.1e-3, 0.022)
CONNECTOR = LineType("connector", 40.0, 6.0e-9, 10.0, 3.0e-3, 0.010)
TWINAX = LineType("twinax", 50.0, 4.2e-9, 3.5, 1.55e-3, 0.0007)

PACKAGE_LENGTH = 0.020
CONNECTOR_LENGTH = 0.010
TWINAX_LENGTH = 0.300


def relative_permittivity(frequency, loss_tangent):
    """Complex permittivity normalised to its real part at the Nyquist frequency.

    We use the wideband Debye form so that the line stays causal. The loss tangent
    is exact at 1.6 GHz and nearly flat across the band, and the real part falls by
    about (2/pi) ln(10) tan(delta) per decade, 3% for the board.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_low = 2 * np.pi * DIELECTRIC_LOW_CORNER
    omega_high = 2 * np.pi * DIELECTRIC_HIGH_CORNER

    def spread(w):
        return np.log((omega_high + 1j * w) / (omega_low + 1j * w))

    reference = spread(2 * np.pi * NYQUIST_FREQUENCY)
    strength = -loss_tangent / reference.imag
    high_frequency_part = 1 - strength * reference.real
    return high_frequency_part + strength * spread(omega)


def series_impedance(line, frequency):
    """Z per metre: R_dc + R_s sqrt(f) with its internal inductance, plus jwL."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    skin_impedance = (1 + 1j) * line.skin_coefficient * np.sqrt(frequency)
    return line.resistance_dc + skin_impedance + 1j * omega * line.inductance


def shunt_admittance(line, frequency):
    """Y per metre: G + jwC, with G = 2 pi f C tan(delta)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * line.capacitance * relative_permittivity(frequency, line.loss_tangent)


def propagation_constant(line, frequency):
    return np.sqrt(series_impedance(line, frequency) * shunt_admittance(line, frequency))


def characteristic_impedance(line, frequency):
    return np.sqrt(series_impedance(line, frequency) / shunt_admittance(line, frequency))


def phase_delay(segment, frequency=NYQUIST_FREQUENCY):
    beta = propagation_constant(segment.line, frequency).imag
    return segment.length * beta / (2 * np.pi * frequency)


def s21(channel, frequency):
    """Differential S21 with 50 ohm per side at both ends (odd-mode half circuit)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0):
        raise ValueError("S21 needs positive frequencies")
    grid = skrf.Frequency.from_f(frequency, unit="Hz")

    network = None
    for segment in channel.segments:
        media = DefinedGammaZ0(
            grid,
            z0_port=PORT_IMPEDANCE,
            z0=characteristic_impedance(segment.line, frequency),
            gamma=propagation_constant(segment.line, frequency),
        )
        piece = media.line(segment.length, unit="m")
        network = piece if network is None else network ** piece
    return network.s[:, 1, 0]


def insertion_loss_db(channel, frequency):
    return -20 * np.log10(np.abs(s21(channel, frequency)))


# Channel definitions

def short_channel(board_length):
    segments = (Segment(PACKAGE, PACKAGE_LENGTH), Segment(BOARD, board_length))
    return Channel("short", segments, cell_delay=5e-12, section_delay=40e-12)


def long_channel(board_length):
    segments = (
        Segment(BOARD, board_length),
        Segment(CONNECTOR, CONNECTOR_LENGTH),
        Segment(TWINAX, TWINAX_LENGTH),
        Segment(CONNECTOR, CONNECTOR_LENGTH),
    )
    return Channel("long", segments, cell_delay=10e-12, section_delay=40e-12)


BUILDERS = {"short": short_channel, "long": long_channel}


@functools.lru_cache(maxsize=None)
def channel(name):
    """The named channel with its board length solved for the target loss at 1.6 GHz."""
    if name not in BUILDERS:
        raise ValueError(f"unknown channel {name!r}, expected one of {sorted(BUILDERS)}")
    build = BUILDERS[name]
    target_db = TARGET_LOSS_DB[name]

    def loss_error(board_length):
        return insertion_loss_db(build(board_length), NYQUIST_FREQUENCY)[0] - target_db

    board_length = scipy.optimize.brentq(loss_error, 1e-3, 3.0, xtol=1e-7)
    return build(board_length)


# Pulse response from S21

def pulse_spectrum(frequency, amplitude, start_time):
    """Trapezoid of 1 UI at half height with linear edges, starting at start_time."""
    centre = start_time + EDGE_TIME / 2 + UNIT_INTERVAL / 2
    shape = UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * EDGE_TIME)
    return amplitude * shape * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(channel, amplitude=1.0, time_step=1e-12, window=131.072e-9,
                   start_time=100e-12, highest_frequency=60e9):
    """Differential output for a 1 UI pulse of the given height into a matched load.

    Returns (time, voltage) over the whole FFT window. Above highest_frequency the
    pulse carries no energy worth the S21 evaluation, so it is zeroed there.
    """
    count = int(round(window / time_step))
    frequency = np.fft.rfftfreq(count, time_step)
    in_band = (frequency > 0) & (frequency <= highest_frequency)

    transfer = np.zeros(frequency.size, dtype=complex)
    transfer[in_band] = s21(channel, frequency[in_band])

    # Z0 has no value at f = 0, so the DC bin is taken just above it
    transfer[0] = s21(channel, frequency[1] / 1000)[0].real

    spectrum = transfer * pulse_spectrum(frequency, amplitude, start_time)
    voltage = np.fft.irfft(spectrum, count) / time_step
    time = np.arange(count) * time_step
    return time, voltage


def cursors(time, voltage, peak_time, before=3, after=30):
    """Samples at 1 UI spacing around peak_time, from cursor -before to +after."""
    offsets = np.arange(-before, after + 1)
    return offsets, np.interp(peak_time + offsets * UNIT_INTERVAL, time, voltage)


# Ladder fit

def _relative_least_squares(basis, target):
    weight = 1 / np.abs(target)
    weighted = basis * weight[:, None]
    matrix = np.vstack([weighted.real, weighted.imag])
    vector = np.concatenate([(target * weight).real, (target * weight).imag])
    values, _ = scipy.optimize.nnls(matrix, vector)
    return values


@dataclass(frozen=True)
class LadderFit:
    """Per-metre values: series R_dc + L + sum(R_k || L_k), shunt C + sum(R_k + C_k)."""

    resistance_dc: float
    inductance: float
    skin_resistances: np.ndarray
    skin_inductances: np.ndarray
    capacitance: float
    dielectric_resistances: np.ndarray
    dielectric_capacitances: np.ndarray

    def series_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)[..., None]
        branches = self.skin_resistances * 1j * omega * self.skin_inductances / (
            self.skin_resistances + 1j * omega * self.skin_inductances)
        return self.resistance_dc + 1j * omega[..., 0] * self.inductance + branches.sum(axis=-1)

    def shunt_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)[..., None]
        branches = 1j * omega * self.dielectric_capacitances / (
            1 + 1j * omega * self.dielectric_resistances * self.dielectric_capacitances)
        return 1j * omega[..., 0] * self.capacitance + branches.sum(axis=-1)


@functools.lru_cache(maxsize=None)
def ladder_fit(line):
    frequency = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)
    omega = 2 * np.pi * frequency

    # Skin branches: R_k || L_k with time constant L_k / R_k at each pole
    skin_time_constants = 1 / (2 * np.pi * SKIN_POLES)
    skin_basis = np.array([1j * omega * tau / (1 + 1j * omega * tau) for tau in skin_time_constants]).T
    skin_target = (1 + 1j) * line.skin_coefficient * np.sqrt(frequency)
    skin_resistances = _relative_least_squares(skin_basis, skin_target)
    keep = skin_resistances > 0
    skin_resistances = skin_resistances[keep]
    skin_inductances = skin_resistances * skin_time_constants[keep]

    # Dielectric branches: R_k + C_k, plus the high-frequency C
    dielectric_time_constants = 1 / (2 * np.pi * DIELECTRIC_POLES)
    dielectric_basis = np.array(
        [np.ones_like(omega)] + [1 / (1 + 1j * omega * tau) for tau in dielectric_time_constants]).T
    dielectric_target = line.capacitance * relative_permittivity(frequency, line.loss_tangent)
    capacitances = _relative_least_squares(dielectric_basis, dielectric_target)
    keep = capacitances[1:] > 0
    dielectric_capacitances = capacitances[1:][keep]
    dielectric_resistances = dielectric_time_constants[keep] / dielectric_capacitances

    return LadderFit(
        resistance_dc=line.resistance_dc,
        inductance=line.inductance,
        skin_resistances=skin_resistances,
        skin_inductances=skin_inductances,
        capacitance=capacitances[0],
        dielectric_resistances=dielectric_resistances,
        dielectric_capacitances=dielectric_capacitances,
    )


# SPICE ladder

def ladder_layout(channel, segment):
    """Number of sections in a segment and of LC cells in each section."""
    delay = segment.length * segment.line.delay_per_metre
    sections = max(1, math.ceil(delay / channel.section_delay))
    cells = max(1, math.ceil(delay / sections / channel.cell_delay))
    return sections, cells


def _section_names(channel):
    """Subcircuit name of each segment's section, shared where line and size agree."""
    kinds = []
    for segment in channel.segments:
        sections, cells = ladder_layout(channel, segment)
        kinds.append((segment.line, segment.length / sections, cells))

    names = []
    for kind in kinds:
        variants = list(dict.fromkeys(other for other in kinds if other[0] == kind[0]))
        suffix = "" if len(variants) == 1 else str(variants.index(kind))
        names.append(f"channel_{channel.name}_{kind[0].name}{suffix}")
    return names


def _number(value):
    return f"{value:.6g}"


def _section_subcircuit(name, fit, length, cells):
    inductance = fit.inductance * length / cells
    capacitance = fit.capacitance * length / cells
    lines = [f".subckt {name} a b"]

    lines.append("* conductor loss")
    lines.append(f"R0 a s0 {_number(fit.resistance_dc * length)}")
    node = "s0"
    for index, (resistance, branch_inductance) in enumerate(zip(fit.skin_resistances, fit.skin_inductances)):
        next_node = f"s{index + 1}"
        lines.append(f"Rs{index} {node} {next_node} {_number(resistance * length)}")
        lines.append(f"Ls{index} {node} {next_node} {_number(branch_inductance * length)}")
        node = next_node

    lines.append("* line cells")
    lines.append(f"Ca a 0 {_number(capacitance / 2)}")
    for cell in range(1, cells + 1):
        next_node = "b" if cell == cells else f"c{cell}"
        lines.append(f"L{cell} {node} {next_node} {_number(inductance)}")
        if cell < cells:
            lines.append(f"C{cell} {next_node} 0 {_number(capacitance)}")
        node = next_node
    lines.append(f"Cb b 0 {_number(capacitance / 2)}")

    lines.append("* dielectric loss")
    middle = f"c{cells // 2}" if cells > 1 else "b"
    for index, (resistance, branch_capacitance) in enumerate(
            zip(fit.dielectric_resistances, fit.dielectric_capacitances)):
        lines.append(f"Rd{index} {middle} d{index} {_number(resistance / length)}")
        lines.append(f"Cd{index} d{index} 0 {_number(branch_capacitance * length)}")
    lines.append(f".ends {name}")
    lines.append("")
    return lines


def ladder_netlist(channel):
    """Text of .subckt channel_<name> inp inn outp outn, P and N sides identical."""
    names = _section_names(channel)
    loss = insertion_loss_db(channel, NYQUIST_FREQUENCY)[0]
    pieces = ", ".join(f"{segment.line.name} {segment.length * 1e3:.1f} mm" for segment in channel.segments)
    lines = [f"* {channel.name} channel ladder from gustrel.channel, {loss:.2f} dB at 1.6 GHz",
             f"* {pieces}", ""]

    written = set()
    for name, segment in zip(names, channel.segments):
        if name not in written:
            written.add(name)
            sections, cells = ladder_layout(channel, segment)
            lines += _section_subcircuit(name, ladder_fit(segment.line), segment.length / sections, cells)

    lines.append(f".subckt channel_{channel.name} inp inn outp outn")
    total = sum(ladder_layout(channel, segment)[0] for segment in channel.segments)
    for side, first, last in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append(f"* {side} side")
        node = first
        count = 0
        for name, segment in zip(names, channel.segments):
            for _ in range(ladder_layout(channel, segment)[0]):
                count += 1
                next_node = last if count == total else f"{side}{count}"
                lines.append(f"X{side}{count} {node} {next_node} {name}")
                node = next_node
    lines.append(f".ends channel_{channel.name}")
    return "\n".join(lines) + "\n"


def write_ladder(channel, path):
    path = pathlib.Path(path)
    path.write_text(ladder_netlist(channel))
    return path


# ngspice runs of the ladder

def _run_ngspice(channel, control, folder):
    folder = pathlib.Path(folder)
    write_ladder(channel, folder / "channel.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(control)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError as error:
        raise ChannelError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ChannelError("ngspice timed out") from error
    if result.returncode != 0:
        raise ChannelError(f"ngspice failed ({result.returncode}): {result.stderr[-2000:]}")
    return result


def read_wrdata(path, columns):
    """Read an ngspice wrdata file, checking that it exists and is numeric."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelError(f"ngspice wrote no output {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"garbled ngspice output {path}") from error
    if table.shape[0] < 1 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ChannelError(f"unexpected ngspice output {path}, shape {table.shape}")
    return table


def _bench_deck(channel, sources, analysis):
    return f"""Gustrel channel {channel.name} ladder
.include channel.sp
{sources}
Rsp sp inp {PORT_IMPEDANCE}
Rsn sn inn {PORT_IMPEDANCE}
Xchannel inp inn outp outn channel_{channel.name}
Rlp outp 0 {PORT_IMPEDANCE}
Rln outn 0 {PORT_IMPEDANCE}
.control
set num_threads=1
{analysis}
.endc
.end
"""


def ladder_pulse_response(channel, amplitude=1.0, stop_time=None, start_time=100e-12,
                          max_step=4e-12):
    """Differential pulse at the load from an ngspice transient of the written ladder.

    The source has amplitude volts open circuit per side through 50 ohm, so the
    differential pulse into a matched load has the same height as pulse_response.
    """
    if stop_time is None:
        stop_time = channel.delay + 28 * UNIT_INTERVAL
    flat_top = UNIT_INTERVAL - EDGE_TIME
    period = 10 * stop_time
    sources = "\n".join([
        f"Vp sp 0 PULSE(0 {amplitude} {start_time} {EDGE_TIME} {EDGE_TIME} {flat_top} {period})",
        f"Vn sn 0 PULSE(0 {-amplitude} {start_time} {EDGE_TIME} {EDGE_TIME} {flat_top} {period})",
    ])
    analysis = "\n".join([
        f"tran {max_step} {stop_time} 0 {max_step}",
        "wrdata pulse.txt v(outp)-v(outn)",
    ])
    with tempfile.TemporaryDirectory(prefix="gustrel_channel_") as folder:
        _run_ngspice(channel, _bench_deck(channel, sources, analysis), folder)
        table = read_wrdata(pathlib.Path(folder) / "pulse.txt", 2)
    time, voltage = table[:, 0], table[:, 1]
    if time[-1] < 0.99 * stop_time:
        raise ChannelError(f"ngspice transient stopped at {time[-1]:.3g} s")
    return time, voltage


def ladder_insertion_loss_db(channel, frequencies):
    """Insertion loss of the written ladder from ngspice .ac at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    sources = "\n".join(["Vp sp 0 dc 0 ac 1", "Vn sn 0 dc 0 ac 1 180"])
    steps = ["set appendwrite", "set wr_singlescale"]
    for frequency in frequencies:
        steps += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  "wrdata loss.txt mag(v(outp)-v(outn))"]
    with tempfile.TemporaryDirectory(prefix="gustrel_channel_") as folder:
        _run_ngspice(channel, _bench_deck(channel, sources, "\n".join(steps)), folder)
        table = read_wrdata(pathlib.Path(folder) / "loss.txt", 2)
    if table.shape[0] != frequencies.size or not np.allclose(table[:, 0], frequencies, rtol=1e-5):
        raise ChannelError(f"ngspice returned {table.shape[0]} AC points for {frequencies.size} frequencies")
    return -20 * np.log10(table[:, 1])


# Command line

def report():
    for name in BUILDERS:
        line_up = channel(name)
        loss = insertion_loss_db(line_up, NYQUIST_FREQUENCY)[0]
        print(f"{name}_loss_1g6_db = {loss:.3f}")
        for index, segment in enumerate(line_up.segments):
            print(f"{name}_segment{index}_{segment.line.name}_length_mm = {segment.length * 1e3:.2f}")
        print(f"{name}_delay_ns = {line_up.delay * 1e9:.3f}")
        sections = sum(ladder_layout(line_up, segment)[0] for segment in line_up.segments)
        cells = sum(math.prod(ladder_layout(line_up, segment)) for segment in line_up.segments)
        print(f"{name}_ladder_sections = {sections}")
        print(f"{name}_ladder_cells = {cells}")


def plot_loss(path):
    """Insertion loss of both channels from S21, with the ladders' own AC points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(7, 10, 301)
    ladder_frequency = np.logspace(7, 10, 13)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, colour in (("short", "tab:blue"), ("long", "tab:red")):
        line_up = channel(name)
        axes.semilogx(frequency, insertion_loss_db(line_up, frequency), color=colour,
                      label=f"{name}, S21")
        axes.semilogx(ladder_frequency, ladder_insertion_loss_db(line_up, ladder_frequency), "o",
                      color=colour, markersize=4, markerfacecolor="none", label=f"{name}, ladder AC")
    axes.axvline(NYQUIST_FREQUENCY, color="grey", linestyle="--", linewidth=1)
    axes.text(NYQUIST_FREQUENCY * 1.08, 2, "1.6 GHz", color="grey")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_xlim(1e7, 1e10)
    axes.invert_yaxis()
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gustrel.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write a channel's SPICE ladder")
    write.add_argument("name", choices=sorted(BUILDERS))
    write.add_argument("output")
    commands.add_parser("report", help="print lengths, loss at 1.6 GHz and delay")
    plot = commands.add_parser("plot", help="plot insertion loss of both channels")
    plot.add_argument("output")
    arguments = parser.parse_args(argv)

    if arguments.command == "write":
        write_ladder(channel(arguments.name), arguments.output)
    elif arguments.command == "plot":
        plot_loss(arguments.output)
    else:
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
