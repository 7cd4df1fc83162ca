# ----------------------------------------------------------------------------
# bench.py: shared parts of the command benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from hoomax import measure, probe, raw


class BenchError(RuntimeError):
    """A run or a figure that cannot be judged as asked."""


def top_text(top_file):
    """The top-level subcircuit without its .include lines."""
    lines = top_file.read_text().splitlines()
    kept = [line for line in lines if not line.lstrip().lower().startswith(".include")]
    return "\n".join(kept) + "\n"


def run_ngspice(deck, log_file, timeout):
    """Run one deck in batch mode in its own folder, and return its log and exit code."""
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice -b {deck} ran longer than {timeout} s") from None
    log = result.stdout + result.stderr
    log_file.write_text(log)
    return log, result.returncode


def check_log(log, returncode, deck):
    """Fail on any error line, a non-zero exit or an operating point that fell back to a transient."""
    for line in log.splitlines():
        if "error" in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' in {deck}")
    if returncode != 0:
        raise BenchError(f"ngspice -b {deck} exited with {returncode}")

    # A failed operating point falls back to a transient start, which can leave nodes unsettled.
    if "transient op started" in log.lower():
        raise BenchError(f"an operating point in {deck} fell back to a transient start")


# ----------------------------------------------------------------------------
# Channel testbench
# ----------------------------------------------------------------------------
# The DC input is the parameter iin, so a bench can alter the source or the
# parameter. A transient sees the sine of amplitude and frequency in place of
# the DC value. The load is the one the specification gives for IOUT.

SUPPLY = """\
* supply, and the reference from its own bench supply
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg
"""

SHUNT = """\
RCT   inp  inn  100k
CINP  inp  0    1p
CINN  inn  0    1p

XDUT  vdd  0    iref inp inn iout hoomax
"""

LOAD = """\
* load
VO    iout load 0
RL    load vl   20k
CL    load 0    2p
VL    vl   0    1.2
"""

CHANNEL_BENCH = f"""\
.param iin=0 amplitude=0 frequency=10k

{SUPPLY}
* current-transformer model, Norton
ICT   inn  inp  dc {{iin}} sin(0 {{amplitude}} {{frequency}} 0 0 0)
{SHUNT}
{LOAD}"""


def source_bench(source):
    """The channel testbench with the transformer current given by source and read as i(vm)."""
    return f"""\
{SUPPLY}
* current-transformer model, Norton, VM reads the source current
ICT   inn  ict  {source}
VM    ict  inp  0
{SHUNT}
{LOAD}"""


def pwl(points):
    """PWL source text of (time, current) points, in us and uA."""
    pairs = " ".join(f"{time * 1e6:.6g}u {current * 1e6:.6g}u" for time, current in points)
    return f"pwl({pairs})"


# ----------------------------------------------------------------------------
# Transient deck
# ----------------------------------------------------------------------------

SAVE_WIDTH = 6


def transient_deck(title, header, netlist_file, top_file, source, vectors, analysis, raw_name, options=()):
    """A transient of the channel testbench that saves only vectors and writes them to raw_name."""
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist_file}",
        top_text(top_file),
        source_bench(source),
        *(f".option {option}" for option in options),
        ".control",
        "set num_threads=1",
    ]
    for first in range(0, len(vectors), SAVE_WIDTH):
        lines.append("save " + " ".join(vectors[first:first + SAVE_WIDTH]))
    lines += [analysis, f"write {raw_name}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_transient(folder, stem, text, timeout):
    """Run a transient deck in folder and return the transient plot of its raw file."""
    deck     = folder / f"{stem}.sp"
    raw_file = folder / f"{stem}.raw"
    deck.write_text(text)
    raw_file.unlink(missing_ok=True)
    log, returncode = run_ngspice(deck, folder / f"{stem}.log", timeout)
    check_log(log, returncode, deck)
    return raw.read(raw_file).plot("transient analysis")


# ----------------------------------------------------------------------------
# Command bench entry
# ----------------------------------------------------------------------------

def command_main(name, body):
    """Run body(folder, header, netlist_file) in a sign-off run and print its lines.

    A failure of the run, the netlist, the raw file or a figure is printed
    under the bench's name and gives exit code 1, so no figure is printed.
    """
    folder       = Path(os.environ["SIGNOFF_DIR"])
    header       = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist_file = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        lines = body(folder, header, netlist_file)
    except (BenchError, probe.ProbeError, raw.RawFileError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

