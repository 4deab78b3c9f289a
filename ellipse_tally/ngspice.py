"""ngspice runs side by side, one process each, and the values they print."""

import re
import subprocess
from pathlib import Path

TROUBLE_WORDS = (r"\berror\b", "timestep too small", r"simulation\(s\) aborted", "no convergence", "singular matrix")


def trouble(*more):
    """A pattern for log lines that void a run: the usual words and any more that a deck needs."""
    return re.compile(r"(?mi)^.*(?:" + "|".join(TROUBLE_WORDS + more) + r").*$")


TROUBLE = trouble()


def run(decks, pattern=TROUBLE):
    """Write and run {deck path: text} at once; {deck path: log}. A log line that pattern matches,
    or a non-zero exit, raises."""
    processes = {}
    for path, text in decks.items():
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        processes[path] = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
    # every process ends before any failure is raised, so that none is left running
    logs = {path: process.communicate()[0] for path, process in processes.items()}
    for path, log in logs.items():
        path.with_suffix(".log").write_text(log)
    for path, log in logs.items():
        found = pattern.findall(log)
        if processes[path].returncode != 0 or found:
            raise RuntimeError(f"ngspice failed in {path} ({processes[path].returncode}): {found[:2]}")
    return logs


def value(log, name):
    """A value that a deck printed as 'name = number'."""
    match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    return float(match[1])


def cmfb_servo(ota, outp, outn, vcmo):
    """Lines that drive Int1's SC CMFB node by its continuous-time equivalent for an operating point.

    In steady state the sampled CMFB leaves ctl = vbref + (output common mode - VCMO), so a
    transient that starts from this point with .ic on ctl needs no long reset to settle it.
    """
    return _cmfb_drive(ota, outp, outn, vcmo) + f"rctl ctl_s {ota}.ctl 1\n"


def _cmfb_drive(ota, outp, outn, vcmo):
    return f"bctl ctl_s 0 v = v({ota}.vbref) + (v({outp}) + v({outn})) / 2 - v({vcmo})\n"


def cmfb_release(ota, outp, outn, vcmo, at=10e-9):
    """The same drive through a switch that opens at `at`, for a transient that starts in reset.

    The transient's own operating point then holds the SC CMFB node where the sampled loop settles,
    and no separate operating point (one more ngspice start) is needed.
    """
    return (_cmfb_drive(ota, outp, outn, vcmo) +
            f".model ctl_release sw vt=0.9 vh=0.05 ron=1 roff=1e13\n"
            f"vctl_hold ctl_hold 0 pwl(0 1.8 {at:.12g} 1.8 {at + 2e-9:.12g} 0)\n"
            f"sctl ctl_s {ota}.ctl ctl_hold 0 ctl_release\n")
