import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from alcentro import logic  # noqa: E402

BENCH = ROOT / "benches" / "sequencer"
SOURCES = ("front_end_model.sv", "sequencer_rules.sv", "sequencer_tb.sv")
RTL = "alcentro_sequencer.sv"

# the testbench runs about 69,000 cycles; a hang stops at this count without its end line
CYCLE_LIMIT = 90000


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(folder, rtl, cycle_limit=CYCLE_LIMIT):
    folder.mkdir(parents=True, exist_ok=True)
    design = rtl / RTL
    if not design.is_file():
        raise BenchError(f"{design} does not exist")
    build = folder / "sequencer_tb.vvp"
    sources = [str(BENCH / name) for name in SOURCES] + [str(design)]

    with (folder / "compile.log").open("w") as stream:
        compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(build), *sources],
                                  stdout=stream, stderr=subprocess.STDOUT)
    if compiled.returncode != 0 or not build.is_file():
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")

    log = folder / "sequencer.log"
    with log.open("w") as stream:
        ran = subprocess.run([tool("vvp"), "-n", str(build), f"+cycle_limit={cycle_limit}"],
                             cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"vvp ended with code {ran.returncode}, see {log}")
    return logic.read_log(log.read_text(), str(log))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder holding alcentro_sequencer.sv")
    parser.add_argument("--cycle-limit", type=int, default=CYCLE_LIMIT, help="clock cycles before the run is stopped")
    arguments = parser.parse_args()
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")

    summary = simulate(Path(folder).resolve(), Path(arguments.rtl).resolve(), arguments.cycle_limit)
    print(f"failures = {summary.failures}")
    print(f"unknown_outputs = {summary.unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic.LogicError, OSError) as problem:
        print(f"sequencer: {problem}", file=sys.stderr)
        sys.exit(1)
