import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "medra_logic" / "base"
CORNERS = ("slow", "fast")
FLOW_SECONDS = 3600

# OpenROAD has written the DRC report both indented by spaces and, as installed, flush with tabs
VIOLATION = re.compile(r"^ *violation type: \S.*$")
SOURCES = re.compile(r"^[ \t]+srcs: .*$")
BOX = re.compile(r"^[ \t]+bbox = \( ?-?[\d.]+, -?[\d.]+ ?\) - \( ?-?[\d.]+, -?[\d.]+ ?\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
BANNER = re.compile(r"^(\S+) (setup|hold) report_checks -path_delay (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
STEP_TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


class BenchError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such report")
    return path.read_text()


# detailed routing

def route_violations(path):
    """Violations in the detailed router's DRC report, every line of which must be read."""
    lines = [line for line in read(path).splitlines() if line.strip()]
    expected = (VIOLATION, SOURCES, BOX)
    for number, line in enumerate(lines):
        if not expected[number % 3].match(line):
            raise BenchError(f"{path}: line {number + 1} not understood: {line!r}")
    if len(lines) % 3:
        raise BenchError(f"{path}: the last violation is cut short")
    return len(lines) // 3


def router_count(path):
    """The violation count that the router logged after its last iteration."""
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, read(path).splitlines()) if match]
    if not counts:
        raise BenchError(f"{path}: the router logged no violation count")
    return counts[-1]


# timing

def corner_slack(path, corner):
    """Worst setup slack and worst hold slack of one corner's final timing report."""
    sections = {}
    check = None
    for number, line in enumerate(read(path).splitlines(), 1):
        banner = BANNER.match(line)
        if banner:
            name, check, delay = banner.groups()
            if name != corner:
                raise BenchError(f"{path}: line {number} reports corner {name}, not {corner}")
            if (check == "setup") != (delay == "max") or check in sections:
                raise BenchError(f"{path}: line {number} not understood: {line!r}")
            sections[check] = []
            continue
        if "slack" not in line.lower() and "no paths" not in line.lower():
            continue
        slack = SLACK.match(line)
        if not slack or check is None:
            raise BenchError(f"{path}: line {number} not understood: {line!r}")
        value, verdict = float(slack.group(1)), slack.group(2)
        if (value < 0) != (verdict == "VIOLATED"):
            raise BenchError(f"{path}: line {number} calls a slack of {value} {verdict}")
        sections[check].append(value)

    for check in ("setup", "hold"):
        if check not in sections:
            raise BenchError(f"{path}: no {check} section")
        if not sections[check]:
            raise BenchError(f"{path}: the {check} section holds no path")
    return min(sections["setup"]), min(sections["hold"])


def figures(work=WORK):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    violations = route_violations(reports / "5_route_drc.rpt")
    logged = router_count(logs / "5_2_route.log")
    if logged != violations:
        raise BenchError(f"the router logged {logged} violations and its report holds {violations}")
    values = {"route_violations": violations}
    for corner in CORNERS:
        setup, hold = corner_slack(reports / f"6_finish_{corner}.rpt", corner)
        values[f"setup_{corner}_ns"] = setup
        values[f"hold_{corner}_ns"] = hold
        values[f"slack_{corner}_ns"] = min(setup, hold)
    return values


def flow_times(path):
    """Wall and CPU seconds of the whole flow, from run.sh's record."""
    fields = read(path).split()
    try:
        wall, user, system = (float(field) for field in fields)
    except ValueError:
        raise BenchError(f"{path}: not a time record") from None
    return wall, user + system


def step_times(folder):
    """Wall and CPU seconds of each step, from the time record at the end of its log."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise BenchError(f"{folder}: no step logs")
    times = {}
    for log in logs:
        records = [match for match in map(STEP_TIME.match, read(log).splitlines()) if match]
        if len(records) != 1:
            raise BenchError(f"{log}: {len(records)} time records, not one")
        hours, minutes, seconds, user, system = records[0].groups()
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        times[log.stem] = (wall, float(user) + float(system))
    return times


def run_flow(work=WORK):
    try:
        result = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, timeout=FLOW_SECONDS,
                                env={**os.environ, "FLOW_WORK": str(work)})
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran over {FLOW_SECONDS} s") from None
    if result.returncode != 0:
        raise BenchError(f"the flow exited with {result.returncode}:\n{(result.stdout + result.stderr)[-3000:]}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Routing violations and slack of the logic through OpenROAD")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last flow run")
    parser.add_argument("--work", type=Path, default=WORK)
    options = parser.parse_args(arguments)

    started = time.time()
    try:
        if not options.reports_only:
            run_flow(options.work)
        values = figures(options.work)
        steps = step_times(options.work / "logs" / DESIGN)
        wall, cpu = flow_times(options.work / "time.txt")
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for step, (step_wall, step_cpu) in steps.items():
        print(f"step {step}: {step_wall:.1f} s wall, {step_cpu:.1f} s cpu")
    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        for name in ("setup", "hold", "slack"):
            key = f"{name}_{corner}_ns"
            print(f"{key} = {values[key]:.4f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_total_s = {cpu:.1f}")
    if not options.reports_only:
        print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
