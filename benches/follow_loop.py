"""Runs the loop bench under signoff sim at one corner and shows its progress while it runs."""
import argparse
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/akeclk.toml"
RUNS = {"settle": "settling run", "xtor": "transistor run"}
POLL_S = 2.0


class Follower:
    """Prints the whole lines that a growing file gains, from a run that started after since."""

    def __init__(self, path, since):
        self.path, self.since = path, since
        self.inode, self.position, self.partial = None, 0, ""

    def lines(self):
        try:
            status = self.path.stat()
        except FileNotFoundError:
            return []
        if status.st_mtime < self.since:
            return []

        # signoff empties the run folder first, so a new file starts over
        if status.st_ino != self.inode or status.st_size < self.position:
            self.inode, self.position, self.partial = status.st_ino, 0, ""
        with open(self.path, encoding="utf-8", errors="replace") as handle:
            handle.seek(self.position)
            text = handle.read()
            self.position = handle.tell()
        text = self.partial + text
        *whole, self.partial = text.split("\n")
        return whole


def reference_line(line):
    """One line of the logic's reference log for a reader: its phase error (error, 1/1024 period) and lock flag."""
    words = line.split()
    try:
        index, time_fs, theta, fine, p, locked, closed = (int(word) for word in words[1:8])
        flags = {key: int(value) for key, value in (word.split("=") for word in words[8:])}
        error = flags.pop("error")
    except (ValueError, KeyError):
        return f"  settling run: {line}"
    state = "locked" if locked else ("loop closed" if closed else "calibrating")

    # the logic's own count of REF edges, shown only when it is not this line's
    seen = flags.pop("edges", index + 1)
    raised = " ".join(name for name, value in flags.items() if value)
    if seen != index + 1:
        raised = f"{raised} REF edges seen {seen}".strip()
    return (f"  settling run: ref {index:4d} at {time_fs * 1e-6:9.2f} ns  phase error {error / 1024:+8.4f} period"
            f"  fine {fine:4d}  {state}{'  ' + raised if raised else ''}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    folder = ROOT / "build" / "signoff" / "akeclk.sim.loop" / "spec" / "loop" / corner
    since = time.time() - 1

    print(f"signoff sim {CONFIG} loop --corner {corner}: block fits, then the closed-loop runs", flush=True)
    print(f"  the bench's own output: {folder.relative_to(ROOT)}/command.log", flush=True)
    command = ["signoff", "sim", CONFIG, "loop", "--corner", corner]
    # unbuffered, so that the bench's figures reach its log as they are printed
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    sim = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
    output = []
    reader = threading.Thread(target=lambda: output.append(sim.stdout.read()))
    reader.start()
    bench = Follower(folder / "command.log", since)
    references = Follower(folder / "settle" / "reference.log", since)
    started = set()
    verdict = None

    # follow until signoff ends, then once more for the last lines
    while True:
        finished = sim.poll() is not None
        for line in bench.lines():
            if line.startswith("loop bench"):
                verdict = line
            print(f"  bench: {line}", flush=True)
        for name, label in RUNS.items():
            if name not in started and (folder / name / f"{name}.sp").is_file() \
                    and (folder / name / f"{name}.sp").stat().st_mtime >= since:
                started.add(name)
                print(f"{label} started", flush=True)
        for line in references.lines():
            print(reference_line(line), flush=True)
        if finished:
            break
        time.sleep(POLL_S)

    # signoff's rows, then the bench's own verdict
    reader.join()
    print("".join(output), end="", flush=True)
    if verdict is None:
        verdict = f"loop bench: no verdict was printed; see {folder.relative_to(ROOT)}/command.log"
    print(verdict, flush=True)
    return sim.returncode


if __name__ == "__main__":
    sys.exit(main())
