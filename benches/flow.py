import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from alcentro import flowreport  # noqa: E402

WORK = ROOT / "build" / "flow" / "work"
LOG_TAIL = 20


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"

    work = folder / "work" if "SIGNOFF_DIR" in os.environ else WORK

    # the flow's own output stays in the log, where no line of it can pass for a figure
    with log.open("w") as stream:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                                env={**os.environ, "FLOW_WORK": str(work)},
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        sys.exit(f"flow: flow/run.sh exited with {result.returncode}, see {log}")

    try:
        results, libraries = flowreport.figures(work)
    except flowreport.FlowReportError as error:
        sys.exit(f"flow: {error}")
    for corner, library in libraries.items():
        print(f"flow: {corner} corner timed with {library}", file=sys.stderr)
    print("\n".join(flowreport.report_lines(results)))


if __name__ == "__main__":
    main()
