# ----------------------------------------------------------------------------
# chivra/logic.py : duty-cycle controller testbench and reset test
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.logic [FOLDER]

Lints the duty-cycle controller, runs its testbench and its reset test in
Icarus, working in FOLDER (default $SIGNOFF_DIR, else build/logic), and prints
failures, checks and unknown_outputs as "name = number". Exits non-zero,
printing no figure, when a tool fails, times out or leaves no single summary.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "chivra_duty.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "chivra_duty_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "chivra_duty_reset_tb.sv"

# wall-clock bounds; each testbench also stops itself after a cycle count
LINT_SECONDS     = 60
COMPILE_SECONDS  = 120
RUN_SECONDS      = 900
MISMATCHES_SHOWN = 10

SUMMARY_START = re.compile(r"^\s*SUMMARY\b", re.MULTILINE)


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# tools
# ----------------------------------------------------------------------------
def run(command, folder, name, seconds):
    """Run a tool in folder, keep its output in NAME.log, and return that output."""
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=seconds)
    except FileNotFoundError as exc:
        raise LogicError(f"{command[0]} is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{name} timed out after {seconds} s") from exc
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{name} exited with {result.returncode}, see {log}")
    return output


def lint(folder):
    output = run(["verilator", "--lint-only", "-Wall", "--Mdir", str(folder / "verilator"),
                  str(RTL)], folder, "lint", LINT_SECONDS)
    if "%Warning" in output or "%Error" in output:
        raise LogicError(f"Verilator warns on {RTL.name}, see {folder / 'lint.log'}")


def simulate(testbench, folder, name):
    image = folder / f"{name}.vvp"
    output = run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(testbench)],
                 folder, f"{name}_compile", COMPILE_SECONDS)
    if re.search(r"warning|sorry", output, re.IGNORECASE):
        raise LogicError(f"Icarus warns on {testbench.name}, see {folder / (name + '_compile.log')}")
    return run(["vvp", "-n", str(image)], folder, name, RUN_SECONDS)


# ----------------------------------------------------------------------------
# summary line
# ----------------------------------------------------------------------------
def summary(output, fields):
    """The counts of the one SUMMARY line, which must name exactly the given fields."""
    if re.search(r"^\s*TIMEOUT\b", output, re.MULTILINE):
        raise LogicError("the testbench hit its cycle limit")
    lines = [line.strip() for line in output.splitlines() if SUMMARY_START.match(line)]
    if len(lines) != 1:
        raise LogicError(f"found {len(lines)} SUMMARY lines, expected 1")
    pattern = "SUMMARY" + "".join(rf" {field}=(\d+)" for field in fields)
    match = re.fullmatch(pattern, lines[0])
    if match is None:
        raise LogicError(f"unreadable summary: {lines[0]}")
    return dict(zip(fields, (int(value) for value in match.groups())))


def mismatches(output):
    return [line for line in output.splitlines() if line.startswith("MISMATCH")]


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def figures(folder):
    lint(folder)
    bench = summary(simulate(TESTBENCH, folder, "duty_tb"), ("failures", "checks"))
    reset = summary(simulate(RESET_TEST, folder, "duty_reset_tb"), ("unknown_outputs", "samples"))
    if bench["checks"] == 0:
        raise LogicError("the testbench made no check")
    if reset["samples"] == 0:
        raise LogicError("the reset test took no sample")
    return {"failures": bench["failures"], "checks": bench["checks"],
            "unknown_outputs": reset["unknown_outputs"]}


def main(argv):
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print(__doc__, file=sys.stderr)
        return 2
    if argv:
        folder = Path(argv[0])
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        result = figures(folder)
    except (LogicError, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1

    if result["failures"]:
        log = (folder / "duty_tb.log").read_text()
        for line in mismatches(log)[:MISMATCHES_SHOWN]:
            print(f"logic: {line}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
