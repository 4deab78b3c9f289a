"""Self-checking Icarus testbench of the sequencer et_seq, run on the conversions in tests/cases.

python3 -m ellipse_tally.seq_bench [FOLDER]   (default: $SIGNOFF_DIR)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/et_seq.sv", "tb/et_seq_tb.sv"]
CASES = ROOT / "tests" / "cases" / "seq_cases.txt"
FIGURES = ("failures", "cases", "unknown_outputs", "wakes")

# every line the testbench may print; anything else voids the run
VERDICT = re.compile(r"(case|cut|reset|wake) \S+ (?:osr (?:64|256|512) s -?\d+ expected -?\d+ )?(pass|FAIL)")
DETAIL = re.compile(r"(mismatch|unknown) \S+ .+")
FIGURE = re.compile(r"(\w+) = (\d+)")


class BenchError(RuntimeError):
    pass


def parse(text):
    """{figure: count} from the testbench's output, checked against its own verdict lines."""
    figures, checked, wakes, failed = {}, 0, 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if verdict := VERDICT.fullmatch(line):
            checked += verdict[1] == "case"
            wakes += verdict[1] == "wake"
            failed += verdict[2] == "FAIL"
        elif figure := FIGURE.fullmatch(line):
            if figure[1] not in FIGURES or figure[1] in figures:
                raise BenchError(f"line {number}: unexpected figure {line!r}")
            figures[figure[1]] = int(figure[2])
        elif not DETAIL.fullmatch(line):
            raise BenchError(f"line {number}: cannot read {line!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    if figures["cases"] != checked or figures["wakes"] != wakes or figures["failures"] != failed:
        raise BenchError(f"the summary ({figures['cases']} cases, {figures['wakes']} wakes, {figures['failures']} "
                         f"failures) disagrees with the verdicts printed ({checked} cases, {wakes} wakes, "
                         f"{failed} failures)")
    return figures


def run(folder, cases=CASES):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "et_seq_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed ({compiled.returncode}):\n{compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(program), f"+cases={cases}"], cwd=folder, capture_output=True, text=True)
    (folder / "seq_bench.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or simulated.stderr.strip():
        tail = (simulated.stdout + simulated.stderr).strip().splitlines()[-3:]
        raise BenchError(f"vvp failed ({simulated.returncode}): " + " | ".join(tail))
    return parse(simulated.stdout)


def main(argv):
    if len(argv) > 1:
        sys.exit(__doc__)
    folder = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = run(folder)
    except BenchError as error:
        sys.exit(f"seq_bench: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
