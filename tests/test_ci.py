import os
import re
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = "signoff/medra.toml signoff/tank.toml"

# stands in for signoff: a line with the cores it was given, a pause of FAKE_PAUSE seconds, then the
# verdict and the exit status that FAKE_<NAME> gives
FAKE = """#!/bin/sh
name=$(basename "$2" .toml)
echo "signoff: $name started $3 $4"
sleep ${FAKE_PAUSE:-0}
eval code=\\${FAKE_$name:-0}
case $code in
  0) echo "SIGNOFF OPEN" ;;
  1) echo "SIGNOFF FAIL" ;;
  *) echo "Traceback: no verdict" ;;
esac
exit $code
"""


def run_signoff(tmp_path, pause=0, **codes):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    (tools / "signoff").write_text(FAKE)
    (tools / "signoff").chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FAKE_PAUSE=str(pause),
                       **{f"FAKE_{name}": str(code) for name, code in codes.items()})
    logs = tmp_path / "logs"
    started = time.monotonic()
    done = subprocess.run(["make", "--no-print-directory", "signoff", f"CONFIGS={CONFIGS}", f"SIGNOFF_LOGS={logs}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return done, time.monotonic() - started, logs


def verdicts(output):
    """The verdict lines, with the seconds that a run took replaced by S."""
    return [re.sub(r"after \d+ s", "after S s", line) for line in output.splitlines() if line.startswith("signoff/")]


def test_both_configurations_run_side_by_side_and_pass(tmp_path):
    done, wall, logs = run_signoff(tmp_path, pause=2)
    assert done.returncode == 0, done.stdout + done.stderr
    assert wall < 3.5
    assert verdicts(done.stdout) == [
        f"signoff/medra.toml: SIGNOFF OPEN (exit 0 after S s, log {logs}/medra.log)",
        f"signoff/tank.toml: SIGNOFF OPEN (exit 0 after S s, log {logs}/tank.log)",
    ]
    assert "medra: signoff: medra started" in done.stdout
    assert "tank: SIGNOFF OPEN" in done.stdout
    assert (logs / "tank.log").read_text().splitlines()[-1] == "SIGNOFF OPEN"


def test_the_tank_run_is_held_to_two_cores_and_medra_given_two_and_a_half_times_the_machines(tmp_path):
    done, _, logs = run_signoff(tmp_path)
    assert (logs / "tank.log").read_text().splitlines()[0] == "signoff: tank started -j 2"
    assert (logs / "medra.log").read_text().splitlines()[0] == f"signoff: medra started -j {5 * len(os.sched_getaffinity(0)) // 2}"


@pytest.mark.parametrize("failed", ["medra", "tank"])
def test_a_failed_configuration_fails_the_target_and_both_verdicts_print(tmp_path, failed):
    done, _, logs = run_signoff(tmp_path, **{failed: 1})
    assert done.returncode != 0
    lines = verdicts(done.stdout)
    assert len(lines) == 2
    for line, name in zip(lines, ["medra", "tank"]):
        code = 1 if name == failed else 0
        assert line == f"signoff/{name}.toml: SIGNOFF {'FAIL' if code else 'OPEN'} (exit {code} after S s, log {logs}/{name}.log)"


def test_a_run_without_a_verdict_fails_the_target(tmp_path):
    done, _, logs = run_signoff(tmp_path, medra=2)
    assert done.returncode != 0
    assert verdicts(done.stdout)[0] == f"signoff/medra.toml: Traceback: no verdict (exit 2 after S s, log {logs}/medra.log)"


def test_a_missing_signoff_fails_the_target(tmp_path):
    environment = dict(os.environ, PATH="/usr/bin:/bin")
    logs = tmp_path / "logs"
    done = subprocess.run(["make", "--no-print-directory", "signoff", f"CONFIGS={CONFIGS}", f"SIGNOFF_LOGS={logs}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert all("(exit 127 after S s" in line for line in verdicts(done.stdout))
