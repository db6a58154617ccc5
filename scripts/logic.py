"""Builds and runs the sequencer's self-checking bench and reset test, and prints their failures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "vesal_sequencer.sv"
WRAPPER = ROOT / "rtl" / "vesal_cosim.v"
BENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
TOOLS = ("iverilog", "vvp", "verilator")

SUMMARY = re.compile(r"^(\w+) summary: (\d+) checks, (\d+) failures$")
SHOWN_FAILURES = 10


class LogicError(Exception):
    """A run that gives no trustworthy count."""


def read_summary(path, bench):
    """Return (checks, failures) from a bench log, or raise LogicError."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LogicError(f"{path}: there is no log") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LogicError(f"{path}: the log cannot be read ({error})") from None

    summaries = []
    fail_lines = 0
    for line in text.splitlines():
        if line.startswith("FAIL "):
            fail_lines += 1
        elif "summary" in line:
            match = SUMMARY.match(line.strip())
            if not match or match.group(1) != bench:
                raise LogicError(f"{path}: unreadable summary line {line.strip()!r}")
            summaries.append((int(match.group(2)), int(match.group(3))))

    if not summaries:
        raise LogicError(f"{path}: no summary line from {bench}, so the run did not finish")
    if len(summaries) > 1:
        raise LogicError(f"{path}: {len(summaries)} summary lines from {bench}")
    checks, failures = summaries[0]
    if checks == 0:
        raise LogicError(f"{path}: {bench} made no checks")
    if failures > checks:
        raise LogicError(f"{path}: {failures} failures out of {checks} checks")
    if failures != fail_lines:
        raise LogicError(
            f"{path}: the summary counts {failures} failures and the log holds {fail_lines} FAIL lines")
    return checks, failures


def failure_lines(path, limit=SHOWN_FAILURES):
    """The first FAIL lines of a log that read_summary accepted."""
    lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines()
             if line.startswith("FAIL ")]
    return lines[:limit]


def report(results):
    """Lines for standard output from (label, checks, failures) of every run, the figure last."""
    lines = [f"{label}: {checks} checks, {failures} failures" for label, checks, failures in results]
    lines.append(f"failures = {sum(failures for _, _, failures in results)}")
    return lines


def require(paths, tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"not on the path: {', '.join(missing)}")
    for path in paths:
        if not path.is_file():
            raise LogicError(f"there is no {path}")


def run_step(command, log, what, environment=None):
    """Run one tool with its output in log, and raise LogicError when it fails."""
    with open(log, "w", encoding="utf-8") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, check=False).returncode
    if status != 0:
        raise LogicError(f"{what} failed with exit status {status}, see {log}")


def icarus(top, bench, work):
    image = work / f"{top}.vvp"
    run_step(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
              str(RTL), str(WRAPPER), str(bench)],
             work / f"{top}.icarus.compile.log", f"iverilog of {top}")
    if not image.is_file():
        raise LogicError(f"iverilog wrote no {image}")
    log = work / f"{top}.icarus.log"
    run_step(["vvp", "-n", str(image)], log, f"vvp of {top}")
    return log


def verilator(top, bench, work):
    build = work / f"{top}.verilator"
    binary = build / top

    # An empty OBJCACHE keeps a compiler cache out of the build.
    run_step(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-ZERODLY",
              "--top-module", top, "--Mdir", str(build), "-o", top,
              str(RTL), str(WRAPPER), str(bench)],
             work / f"{top}.verilator.compile.log", f"verilator of {top}",
             dict(os.environ, OBJCACHE=""))
    if not binary.is_file():
        raise LogicError(f"verilator built no {binary}")
    log = work / f"{top}.verilator.log"
    run_step([str(binary)], log, f"the Verilator run of {top}")
    return log


def work_folder(requested):
    """A new folder for this run's builds and logs, so that nothing is reused or overwritten."""
    if requested is not None:
        folder = Path(requested)
        if folder.exists():
            raise LogicError(f"{folder} exists, and nothing is overwritten")
        folder.mkdir(parents=True)
        return folder.resolve()
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=base))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="a new folder for the builds and logs "
                        "(default: a fresh one under $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)

    try:
        require([RTL, WRAPPER, BENCH, RESET_BENCH], TOOLS)
        work = work_folder(args.work)
        print(f"logic: builds and logs in {work}", file=sys.stderr)

        # The top bench runs the sequencer in Verilator, and only Icarus shows unknowns
        runs = [
            ("sequencer_tb, Icarus", "sequencer_tb", icarus("sequencer_tb", BENCH, work)),
            ("sequencer_tb, Verilator", "sequencer_tb", verilator("sequencer_tb", BENCH, work)),
            ("sequencer_reset_tb, Icarus", "sequencer_reset_tb",
             icarus("sequencer_reset_tb", RESET_BENCH, work)),
        ]

        results = []
        shown = []
        for label, top, log in runs:
            checks, failures = read_summary(log, top)
            results.append((label, checks, failures))
            shown += [f"{label}: {line}" for line in failure_lines(log)]
            if failures > SHOWN_FAILURES:
                shown.append(f"{label}: {failures - SHOWN_FAILURES} more in {log}")
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 2

    for line in shown + report(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
