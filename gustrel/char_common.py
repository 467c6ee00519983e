"""Pieces shared by the blocks' characterisation decks: errors, code bits, log and state readers."""

import re
from pathlib import Path

import numpy as np

UI = 312.5e-12
CLOCK_PERIOD = 4 * UI
CLOCK_EDGE = 60e-12
PI_STEPS = 64
SAMPLERS = 8
BIAS_TOLERANCE = 1e-3


class CharacterisationError(RuntimeError):
    pass


def bits_of(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def gray(code):
    return code ^ (code >> 1)


def operating_value(log_text, name):
    """A value that a deck printed with `print`, from its log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(log_text)
    if not found:
        raise CharacterisationError(f"the log holds no value of {name}")
    return float(found[-1])


def check_idle(times, signals, start, stop, what):
    """Fail unless every signal stays within BIAS_TOLERANCE between start and stop."""
    window = (times >= start) & (times <= stop)
    if np.count_nonzero(window) < 2:
        raise CharacterisationError(f"{what}: no samples in the idle window")
    for name, wave in signals.items():
        spread = float(np.ptp(wave[window]))
        if spread > BIAS_TOLERANCE:
            raise CharacterisationError(f"{what}: {name} moved {spread * 1e3:.2f} mV while idle")


def read_state(path):
    """Every node voltage at the last point of an ascii raw file, keyed by lower-case node name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"no state file {path}: {error}") from error
    head, _, values = text.partition("Values:")
    names = []
    for line in head.partition("Variables:")[2].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names.append(words[1].lower())
    numbers = values.split()
    if not names or len(numbers) < len(names) + 1 or len(numbers) % (len(names) + 1):
        raise CharacterisationError(f"{path}: no complete point")
    state = {}
    for name, value in zip(names, numbers[-len(names):]):
        match = re.fullmatch(r"v\((.*)\)", name)
        node = match.group(1) if match else name
        if "#" not in node and node != "time" and "(" not in node:
            state[node] = float(value)
    return state
