# ==============================================================================
# bench.py  Routing and timing figures of the encoder flow
# ==============================================================================

import math
import pathlib
import re
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
WORK    = ROOT / "build" / "flow"
STAGE   = pathlib.Path("sky130hd") / "encoder" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(folder: str, name: str) -> str:
    path = WORK / folder / STAGE / name
    if not path.is_file():
        raise FlowError(f"no {path.relative_to(ROOT)}")
    return path.read_text()


def route_violations() -> int:
    log = read("logs", "5_2_route.log")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in 5_2_route.log")

    # The log's last count and the DRC report must agree, or one of them is stale.
    listed = len(re.findall(r"^\s*violation type:", read("reports", "5_route_drc.rpt"), re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"5_2_route.log counts {counts[-1]} violations, 5_route_drc.rpt lists {listed}")
    return listed


def worst_slacks() -> tuple[float, float]:
    unchecked = read("reports", "7_timing_setup.rpt").strip()
    if unchecked:
        raise FlowError(f"check_setup is not clean:\n{unchecked}")

    slacks = {}
    for line in read("reports", "7_timing.rpt").splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise FlowError(f"unparsed line in 7_timing.rpt: {line!r}")
        value = float(fields[2])
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"no constrained path for {fields[1]} at {fields[0]}: {value}")
        slacks[fields[0], fields[1]] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"7_timing.rpt lacks {', '.join(missing)}")
    for (corner, check), value in sorted(slacks.items()):
        print(f"bench: {check} slack at {corner} {value:.4f} ns", file=sys.stderr)
    return (min(slacks[corner, "setup"] for corner in CORNERS),
            min(slacks[corner, "hold"] for corner in CORNERS))


def main() -> int:
    try:
        if subprocess.run([str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT).returncode != 0:
            raise FlowError("the flow failed")
        violations = route_violations()
        setup, hold = worst_slacks()
    except (FlowError, OSError, ValueError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
