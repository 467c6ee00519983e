"""ngspice runs for the command benches: environment, .spiceinit, decks and their logs."""

import os
import resource
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


FAILURE_WORDS = ("error", "fatal", "aborted", "timestep too small", "singular matrix")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def write_spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, deck_name, text):
    """Run one deck in batch mode; fail on a non-zero exit or any error line in its log."""
    folder = Path(folder)
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    before = child_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu = child_cpu_seconds() - before
    log.write_text(result.stdout + result.stderr + f"\ncpu seconds: {cpu:.1f}\n")
    failed = result.returncode != 0 or any(
        word in line.lower() for line in (result.stdout + result.stderr).splitlines() for word in FAILURE_WORDS)
    if failed:
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")
    return log


def header_lines():
    """The corner's models and the cells, as signoff hands them to a command bench."""
    header = Path(setting("SIGNOFF_HEADER")).read_text()
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text()
    return header + "\n" + netlist + "\n"


def netlist_source(text=None):
    """Which cells of the netlist that signoff hands the bench are extracted: 'schematic',
    or e.g. 'extracted afe, other cells schematic'. signoff heads an extracted cell with
    '* CELL, extracted by Magic'."""
    if text is None:
        text = Path(setting("SIGNOFF_NETLIST")).read_text()
    extracted = sorted({line[2:].split(",")[0].strip() for line in text.splitlines()
                        if line.startswith("* ") and line.rstrip().endswith("extracted by Magic")})
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted) + ", other cells schematic"


def supply(name, node, vdd, ramp=0.2e-9):
    return f"V{name} {node} 0 pwl(0 0 {ramp:.3e} {vdd})"
