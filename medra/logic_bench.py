import argparse
import ast
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
CASES = BENCH / "cases.py"
TOP = "logic_tb"
WORKERS = 2
COMPILE_SECONDS = 300
CASE_SECONDS = 1800


class BenchError(RuntimeError):
    pass


def sources(folder=RTL):
    files = sorted(Path(folder).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog in {folder}")
    return files


def run(command, timeout, **options):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=timeout, **options)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(str(command[0])).name} ran over {timeout} s") from None
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {result.returncode}:\n"
                         + (result.stdout + result.stderr)[-3000:])
    return result.stdout


# cases and results

def case_names(path=CASES):
    """The bench's cases, in the order they are written: every coroutine marked cocotb.test."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such bench")
    names = []
    for node in ast.parse(path.read_text()).body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test":
                names.append(node.name)
    if not names:
        raise BenchError(f"{path}: no cases")
    return names


def unknown_outputs(text):
    """The reset test's count of outputs with an unknown bit."""
    values = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("the reset test printed no single count of unknown outputs")
    return int(values[0])


def read_results(path, expected):
    """(name, passed, message) for every expected case, from cocotb's JUnit file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: not a results file ({error})") from None

    results = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case without a name")
        if name in results:
            raise BenchError(f"{path}: case {name} twice")
        problems = [child for child in case if child.tag in ("failure", "error", "skipped")]
        if problems:
            problem = problems[0]
            text = problem.get("message") or (problem.text or "").strip() or problem.tag
            message = "skipped" if problem.tag == "skipped" else text.splitlines()[0][:200]
            results[name] = (False, message)
        else:
            results[name] = (True, "")

    unknown = sorted(set(results) - set(expected))
    if unknown:
        raise BenchError(f"{path}: cases that the bench does not hold: {', '.join(unknown)}")
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}")
    return [(name, *results[name]) for name in expected]


# runs

def reset_test(folder, rtl=RTL):
    program = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", program, BENCH / "reset_tb.sv", *sources(rtl)], COMPILE_SECONDS)
    output = run(["vvp", "-n", program], COMPILE_SECONDS)
    (folder / "reset.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("unknown output "):
            print(line)
    return unknown_outputs(output)


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None
    sys.path[:0] = [str(ROOT), str(BENCH)]
    return get_runner("icarus")


def run_cases(folder, names, index):
    """One share of the cases, in a simulator and build of its own."""
    results = folder / f"results{index}.xml"
    results.unlink(missing_ok=True)
    build = folder / f"sim{index}"
    work = folder / f"run{index}"
    work.mkdir(exist_ok=True)
    icarus = runner()
    icarus.build(sources=[*sources(), BENCH / f"{TOP}.sv"], hdl_toplevel=TOP, build_dir=build, always=True,
                 log_file=folder / f"build{index}.log")
    if not (build / "sim.vvp").is_file():
        raise BenchError(f"Icarus left no program in {build}")
    icarus.test(test_module="cases", hdl_toplevel=TOP, testcase=names, build_dir=build, test_dir=work,
                results_xml=str(results), log_file=folder / f"cases{index}.log")


def cases(folder, names):
    shares = [names[index::WORKERS] for index in range(WORKERS)]
    processes = []
    for index, share in enumerate(shares):
        if not share:
            continue
        command = [sys.executable, "-m", "medra.logic_bench", "--folder", folder, "--share", str(index),
                   "--cases", ",".join(share)]
        processes.append((index, share, subprocess.Popen([str(part) for part in command], cwd=ROOT,
                                                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                                                          text=True)))
    results = {}
    failed = []
    for index, share, process in processes:
        try:
            _, errors = process.communicate(timeout=CASE_SECONDS)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            failed.append(f"share {index} ran over {CASE_SECONDS} s")
            continue
        if process.returncode != 0:
            failed.append(f"share {index} exited with {process.returncode}: {errors[-2000:]}")
            continue
        for name, passed, message in read_results(folder / f"results{index}.xml", share):
            results[name] = (passed, message)
    if failed:
        raise BenchError("\n".join(failed))
    return [(name, *results[name]) for name in names]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Reset test and cocotb bench of the logic")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--share", type=int)
    parser.add_argument("--cases")
    options = parser.parse_args(arguments)

    try:
        if options.share is not None:
            run_cases(options.folder, options.cases.split(","), options.share)
            return 0

        started = time.time()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "logic"
        folder.mkdir(parents=True, exist_ok=True)
        names = case_names()
        unknown = reset_test(folder)
        results = cases(folder, names)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, passed, message in results:
        print(f"case {name}: passed" if passed else f"case {name}: MISS ({message})")
    misses = sum(not passed for _, passed, _ in results)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {misses}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
