import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                   r"^Too (few|many) parameters|could not find a valid modelname|unknown subckt", re.I | re.M)


# ends every run log, and the sums of CPU time read it back
CPU_LINE = "ngspice CPU time: "


class SimulationError(Exception):
    pass


def process_limit():
    """Semaphore on concurrent ngspice runs from MEDRA_NGSPICE_PROCESSES, or None when it is unset."""
    setting = os.environ.get("MEDRA_NGSPICE_PROCESSES", "").strip()
    if not setting:
        return None
    if not setting.isdigit() or int(setting) < 1:
        raise SimulationError(f"MEDRA_NGSPICE_PROCESSES must be a whole number from 1, not {setting!r}")
    return threading.BoundedSemaphore(int(setting))


# a machine shared with other runs sets a lower ceiling than the benches' own workers
PROCESSES = process_limit()


def corner():
    """The corner that signoff hands a command bench, read from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_cells(needed, defined):
    """The kit's standard-cell subcircuits among needed that are not yet in defined."""
    library = STDCELLS.read_text()
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", library):
        blocks[match[1].lower()] = match[0]
    missing = [name for name in needed if name.lower() not in blocks]
    if missing:
        raise SimulationError(f"kit cells not found in {STDCELLS}: {', '.join(missing)}")
    return "".join(blocks[name.lower()] for name in sorted(set(needed)) if name.lower() not in defined)


def used_kit_cells(text):
    return set(re.findall(r"(?i)\b(sg13g2_\w+)\s*$", text, re.M))


def run(deck, folder, name, minutes=60):
    """Write one deck into folder and run it in batch mode; return its log, or raise on any error in it."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return run_file(path, folder, folder / f"{name}.log", minutes)


def run_file(path, folder, log, minutes=60):
    """Run a deck file in batch mode with folder as the working folder, which its relative includes name."""
    path, log = Path(path), Path(log)
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck")
    if PROCESSES is None:
        return run_process(path, folder, log, minutes)
    with PROCESSES:
        return run_process(path, folder, log, minutes)


def run_process(path, folder, log, minutes):
    began = time.monotonic()
    # line-buffered, so a message on stderr cannot land inside a printed number
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(minutes * 60, expire)
    timer.start()
    try:
        output = process.stdout.read()
        # reaped here rather than by Popen, so that this run's own CPU time is known
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        timer.cancel()
        process.stdout.close()
    cpu = usage.ru_utime + usage.ru_stime
    # the CPU line goes to the log only, since the returned text carries the deck's figures
    log.write_text(output + f"{CPU_LINE}{cpu:.1f} s\nngspice wall time: {time.monotonic() - began:.1f} s\n")
    if expired.is_set():
        raise SimulationError(f"{path.name} had not finished after {minutes} minutes in {folder}")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or errors:
        raise SimulationError(f"{path.name} failed (exit {process.returncode}): "
                              f"{'; '.join(errors[:3]) or 'no message'}; see {log}")
    return output


def logged_cpu(logs):
    """Sum of the CPU times that finished runs wrote at the end of their logs."""
    total = 0.0
    for log in logs:
        found = re.findall(rf"(?m)^{CPU_LINE}(\S+) s$", Path(log).read_text(errors="replace"))
        if len(found) != 1:
            raise SimulationError(f"{log}: {len(found)} CPU time lines, not one")
        try:
            total += float(found[0])
        except ValueError:
            raise SimulationError(f"{log}: garbled CPU time {found[0]!r}") from None
    return total


def parameter_lines(values):
    """A params.sp for a deck: one .param line per value, in the order given."""
    lines = []
    for name, value in values.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise SimulationError(f"{name!r} is not a deck parameter name")
        if isinstance(value, float):
            value = repr(value)
        value = str(value)
        if not value or re.search(r"\s", value):
            raise SimulationError(f"parameter {name} has no single value: {value!r}")
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def values(log):
    """{name: value} of the lines 'name = number' in a log; a failed measure raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*(?:$|\s)", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
        elif re.match(r"\s*(\w+)\s*=\s*failed", line) or "failed!" in line:
            raise SimulationError(f"a measure failed: {line.strip()}")
    return found


def read_log(log_path):
    """{name: value} of a finished ngspice log, which must exist and report no error."""
    path = Path(log_path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    error = ERROR.search(text)
    if error:
        raise SimulationError(f"{path}: ngspice reported '{error.group(0).strip()}'")
    return values(text)
