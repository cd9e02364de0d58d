# ----------------------------------------------------------------------------
# chivra/logic.py : duty-cycle controller testbench and reset test
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.logic [FOLDER]

Lints the duty-cycle controller, runs its testbench once at each specified
clock and its reset test in Icarus, working in FOLDER (default $SIGNOFF_DIR,
else build/logic), and prints failures and checks (added over the clocks) and
unknown_outputs as "name = number". Exits non-zero, printing no figure, when a
tool fails, times out or leaves no single summary.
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

# Clocks for which the controller is specified, each with its period and the
# least lead in cycles that the datasheet gives there: the least lead is
# 383.35 ns (the worst extracted wake-up, 348.5 ns, with 10% to spare), so
# 13 cycles at 32 MHz (in use) and 20 cycles at 50 MHz (signed off).
CLOCKS = {
    "32mhz": {"CLK_PERIOD_PS": 31_250, "LEAD_CYCLES": 13},
    "50mhz": {"CLK_PERIOD_PS": 20_000, "LEAD_CYCLES": 20},
}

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


def overrides(module, parameters):
    """Icarus options that set the top module's parameters."""
    return [f"-P{module}.{key}={value}" for key, value in (parameters or {}).items()]


def simulate(testbench, folder, name, parameters=None):
    image = folder / f"{name}.vvp"
    output = run(["iverilog", "-g2012", "-Wall", *overrides(testbench.stem, parameters),
                  "-o", str(image), str(RTL), str(testbench)],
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
def bench_name(clock):
    return f"duty_tb_{clock}"


def figures(folder):
    lint(folder)
    failures = checks = 0
    for clock, parameters in CLOCKS.items():
        bench = summary(simulate(TESTBENCH, folder, bench_name(clock), parameters),
                        ("failures", "checks"))
        if bench["checks"] == 0:
            raise LogicError(f"the testbench made no check at {clock}")
        failures += bench["failures"]
        checks += bench["checks"]
    reset = summary(simulate(RESET_TEST, folder, "duty_reset_tb"), ("unknown_outputs", "samples"))
    if reset["samples"] == 0:
        raise LogicError("the reset test took no sample")
    return {"failures": failures, "checks": checks, "unknown_outputs": reset["unknown_outputs"]}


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
        for clock in CLOCKS:
            log = (folder / f"{bench_name(clock)}.log").read_text()
            for line in mismatches(log)[:MISMATCHES_SHOWN]:
                print(f"logic: {clock}: {line}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
