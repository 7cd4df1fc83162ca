# ----------------------------------------------------------------------------
# bench.py: shared parts of the command benches
# ----------------------------------------------------------------------------

import subprocess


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

CHANNEL_BENCH = """\
.param iin=0 amplitude=0 frequency=10k

* supply, and the reference from its own bench supply
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg

* current-transformer model, Norton
ICT   inn  inp  dc {iin} sin(0 {amplitude} {frequency} 0 0 0)
RCT   inp  inn  100k
CINP  inp  0    1p
CINN  inn  0    1p

XDUT  vdd  0    iref inp inn iout hoomax

* load
VO    iout load 0
RL    load vl   20k
CL    load 0    2p
VL    vl   0    1.2
"""
