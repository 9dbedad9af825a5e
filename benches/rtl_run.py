"""Build and run the Icarus benches in rtl/tb and read their results."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = RTL / "tb"
CASES = ROOT / "tests" / "cases"


class BenchError(RuntimeError):
    """A bench could not be built or run, or its output could not be read."""


def figure(text, name):
    """The one integer that a bench prints as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    try:
        return int(found[0])
    except ValueError:
        raise BenchError(f"'{name}' is not an integer: {found[0]!r}") from None


def failures(text):
    """Failure count of a bench run; a FAIL line with a zero count is itself a failure."""
    count = figure(text, "failures")
    if count == 0 and re.search(r"^FAIL", text, flags=re.MULTILINE):
        raise BenchError("bench printed FAIL lines but a zero failure count")
    return count


def rtl_copy(work, patch=None):
    """Copy of rtl/ in work, with a test patch from tests/cases applied if given."""
    target = work / "rtl"
    shutil.copytree(RTL, target, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-d", str(work), "-i", str(CASES / patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"patch {patch} did not apply:\n{result.stdout}{result.stderr}")
    return target


def run_bench(top, modules, work, rtl=RTL, models=(), parameters=None):
    """Compile rtl/tb/<top>.sv with the named rtl modules (or all of rtl/*.sv) and run it; returns stdout."""
    sources = [str(BENCHES / f"{top}.sv")] + [str(BENCHES / f"{model}.sv") for model in models]
    if modules == "all":
        sources += sorted(str(path) for path in rtl.glob("*.sv"))
    else:
        sources += [str(rtl / f"{module}.sv") for module in modules]
    binary = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(binary), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    built = subprocess.run(command + sources, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} for {top}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout
