#!/usr/bin/env python3
"""Sequencer RTL in Icarus: its self-checking testbench and its reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

TESTBENCH_FOLDER = Path(__file__).resolve().parents[1] / "tb"

# figure, testbench file, top module
TESTBENCHES = [
    ("failures", TESTBENCH_FOLDER / "sequencer_tb.sv", "sequencer_tb"),
    ("unknown_outputs", TESTBENCH_FOLDER / "sequencer_reset_tb.sv", "sequencer_reset_tb"),
]


class BenchError(Exception):
    pass


def read_figure(output, returncode, name):
    """The count a testbench printed as 'name = N', from the output of a run that reached $finish.

    Icarus prints '$finish called at' when the testbench ends normally, and nothing of the kind
    after $fatal or a crash, so a run without it did not reach its end.
    """
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    lines = output.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(rf"\s*{name}\b", line)]
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    index = found[0]
    match = re.fullmatch(rf"{name} = (\d+)", lines[index].strip())
    if not match:
        raise BenchError(f"garbled line: {lines[index].strip()!r}")
    if not any("$finish called at" in line for line in lines[index + 1:]):
        raise BenchError(f"the testbench did not reach $finish after '{name}'")
    return int(match.group(1))


def run_testbench(rtl, testbench, top, folder):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(rtl), str(testbench)],
        capture_output=True, text=True)
    log.write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench.name}, see {log}:\n{compile_run.stderr.strip()}")
    if compile_run.stderr.strip():
        print(compile_run.stderr.strip(), file=sys.stderr)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    with open(log, "a") as handle:
        handle.write(run.stdout + run.stderr)
    return run.stdout, run.returncode


def run(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    if not rtl.is_file():
        raise BenchError(f"{rtl}: no such file")
    figures = {}
    for name, testbench, top in TESTBENCHES:
        output, returncode = run_testbench(rtl, testbench, top, folder)
        try:
            figures[name] = read_figure(output, returncode, name)
        except BenchError as error:
            raise BenchError(f"{testbench.name}: {error}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rtl", nargs="?", default="rtl/sequencer.sv", type=Path)
    arguments = parser.parse_args(argv)
    rtl = arguments.rtl.resolve()

    if os.environ.get("SIGNOFF_DIR"):
        figures = run(rtl, Path(os.environ["SIGNOFF_DIR"]).resolve())
    else:
        with tempfile.TemporaryDirectory(prefix="sequencer_") as folder:
            figures = run(rtl, Path(folder))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
