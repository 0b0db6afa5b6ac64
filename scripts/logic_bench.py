#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "model" / "trim_model.sv"
VERIF = ROOT / "verif"

# bench name, its sources, the counted item in its summary line, the prefix of a listed item, figure
BENCHES = (
    ("trim_sar_tb", (RTL, MODEL, VERIF / "trim_sar_tb.sv"), "failures", "FAIL ", "failures"),
    ("trim_sar_reset_tb", (RTL, VERIF / "trim_sar_reset_tb.sv"), "unknown outputs", "UNKNOWN ",
     "reset_unknown_outputs"),
)


class BenchError(Exception):
    pass


def summary(name, text, counted, listed):
    """Count from the bench's one summary line, held against the items it listed."""
    pattern = re.compile(rf"^{name}: (\d+) checks, (\d+) {counted}$")
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{name}:")]
    if not lines:
        raise BenchError(f"{name} ended without its summary line")
    if len(lines) > 1:
        raise BenchError(f"{name} printed {len(lines)} summary lines")
    match = pattern.match(lines[0])
    if not match:
        raise BenchError(f"{name}: summary line not understood: {lines[0]!r}")
    checks, count = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise BenchError(f"{name} made no checks")
    items = sum(1 for line in text.splitlines() if line.startswith(listed))
    if (count == 0) != (items == 0) or items > count:
        raise BenchError(f"{name} counts {count} {counted} but lists {items}")
    return count


def compile_bench(name, sources, folder):
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"{name}: missing {', '.join(missing)}")
    target = folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(target), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog: {error}")
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog exited {result.returncode} on {name}: {result.stderr.strip()[:400]}")
    return target


def run_bench(name, image, folder):
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"vvp: {error}")
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} on {name}")
    return text


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    found = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name, sources, counted, listed, figure in BENCHES:
            text = run_bench(name, compile_bench(name, sources, folder), folder)
            found[figure] = summary(name, text, counted, listed)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
