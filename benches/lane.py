#!/usr/bin/env python3
"""Gustrel transistor lane: python3 benches/lane.py long|short (run through signoff)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustrel import channel, measure  # noqa: E402
from gustrel.lanedeck import BIT_COUNT, SAMPLERS, UI, TX_START, LaneCodes, lane_deck, lane_stop  # noqa: E402
from gustrel.laneeval import evaluate  # noqa: E402
from gustrel.lanesearch import circular_error, equaliser_search, interpolator_search, trim_search  # noqa: E402
from gustrel.measure import MeasurementError  # noqa: E402
from gustrel.prbs import prbs7  # noqa: E402
from gustrel.spice import BenchError, run_ngspice, setting, write_spiceinit  # noqa: E402

# The StrongARM decides about 100 ps after its clock crosses mid-rail (tt, doc/notes/lane.md).
# It stands in for the aperture measured on the sampler bench at each corner until that is wired in.
SAMPLER_APERTURE = 100e-12


def search_codes(folder, which, vdd):
    eyes = equaliser_search(folder, which, vdd)
    for eye, code, _ in eyes:
        print(f"search_eye_code{code}_mv = {eye * 1e3:.2f}")
    _, eq_code, cursor_delay = max(eyes)
    target = (TX_START + cursor_delay) % UI
    pi_code, phase = interpolator_search(folder, target, vdd)
    trim = trim_search(folder, vdd)
    print(f"eq_code = {eq_code}")
    print(f"pi_code = {pi_code}")
    print(f"trim_code = {trim}")
    print(f"phase_error_ps = {circular_error(phase, target, UI) * 1e12:.2f}")
    return LaneCodes(eq_code, pi_code, [trim] * len(SAMPLERS))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("long", "short"):
        raise BenchError("usage: lane.py long|short")
    which = sys.argv[1]
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    write_spiceinit(folder)

    channel_name = f"channel_{which}"
    channel_file = folder / f"{channel_name}.sp"
    channel.write_ladder(channel.channel(which), channel_file)
    codes = search_codes(folder, which, vdd)

    bits = prbs7(BIT_COUNT)
    stop = lane_stop()
    text, probes = lane_deck(channel_file, channel_name, bits, codes, vdd, stop)
    run_ngspice(folder, "lane.sp", text)
    table = measure.read_table(folder / "lane.txt", probes)
    figures = evaluate(table, bits, vdd, stop, SAMPLER_APERTURE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
