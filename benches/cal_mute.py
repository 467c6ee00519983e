#!/usr/bin/env python3
"""Gustrel calibration with the far end sending: python3 benches/cal_mute.py long|short (run through signoff)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustrel import calmute, channel, measure  # noqa: E402
from gustrel.char_common import CharacterisationError  # noqa: E402
from gustrel.measure import MeasurementError  # noqa: E402
from gustrel.spice import BenchError, child_cpu_seconds, netlist_source, run_ngspice, setting, write_spiceinit  # noqa: E402


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("long", "short"):
        raise BenchError("usage: cal_mute.py long|short")
    which = sys.argv[1]
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    write_spiceinit(folder)

    # the sampler's thresholds and aperture at this corner
    characterisation = calmute.recorded_characterisation(corner)

    line = channel.channel(which)
    channel_name = f"channel_{which}"
    channel_file = folder / f"{channel_name}.sp"
    channel.write_ladder(line, channel_file)
    text, probes, times = calmute.deck(channel_file, channel_name, line.delay, vdd)
    before = child_cpu_seconds()
    run_ngspice(folder, "calmute.sp", text)
    show("cal_mute_cpu_s", child_cpu_seconds() - before)
    print(f"netlist: {netlist_source()}")

    table = measure.read_table(folder / "calmute.txt", probes)
    for name, value in calmute.evaluate(table, vdd, times, characterisation).items():
        show(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, CharacterisationError, OSError, ValueError) as error:
        print(f"cal_mute bench failed: {error}", file=sys.stderr)
        sys.exit(1)
