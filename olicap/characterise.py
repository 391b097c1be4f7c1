"""What the characterisation scripts of the blocks share: signoff sim calls run within a core
count, figures read from their logs, and reStructuredText tables."""

import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import time

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharError(Exception):
    pass


def figures(text, names, where, errors=None):
    """The value of each name from its one `name = number` line of an ngspice log; a line that
    errors matches fails first."""
    if errors is not None:
        for line in text.splitlines():
            if errors.search(line):
                raise CharError(f"{where}: ngspice reports an error: {line.strip()!r}")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match[1] not in names:
            continue
        name, rest = match[1], match[2].strip()
        if name in found:
            raise CharError(f"{where}: {name} is printed twice (line {number})")
        if not re.fullmatch(NUMBER, rest):
            raise CharError(f"{where}: line {number} gives {name} no number: {line.strip()!r}")
        value = float(rest)
        if not math.isfinite(value):
            raise CharError(f"{where}: {name} is not finite on line {number}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise CharError(f"{where}: the log gives no {shown}")
    return found


def grid(header, rows):
    """A reStructuredText grid table."""
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]

    def line(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    def row(values):
        return "|" + "|".join(f" {value:<{width}} " for value, width in zip(values, widths)) + "|"

    out = [line("-"), row(header), line("=")]
    for values in rows:
        out += [row(values), line("-")]
    return "\n".join(out)


def digest(path):
    try:
        return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise CharError(f"can't read {path}: {error}") from None


def source(root, netlist_digest):
    """The commit, whether the tree has changes, and the netlist's digest."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise CharError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = " with changes" if git("status", "--porcelain").strip() else ""
    return f"commit {commit}{changes}, netlist {netlist_digest}"


def simulate(runs, command, root, work, cores):
    """Runs one command(benches, corners, cores, folder) for each (folder, benches, corners, cores)
    of runs, as many at once as the core count allows, one thread each; returns each bench's log
    by (bench, corner)."""
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on the PATH")
    work.mkdir(parents=True, exist_ok=True)
    pending = [(name, benches, corners, min(wanted, cores)) for name, benches, corners, wanted in runs]
    running, failures = [], []
    while pending or running:
        free = cores - sum(used for _, _, used, _ in running)
        for job in list(pending):
            if job[3] <= free:
                name, benches, corners, used = job
                log = open(work / f"{name}.log", "w")
                process = subprocess.Popen(command(benches, corners, used, work / name), cwd=root, stdout=log,
                                           stderr=subprocess.STDOUT, text=True,
                                           env=os.environ | {"OMP_NUM_THREADS": "1"})
                running.append((process, log, used, job))
                pending.remove(job)
                free -= used
        time.sleep(0.5)
        for entry in list(running):
            process, log, _, job = entry
            if process.poll() is not None:
                log.close()
                running.remove(entry)
                if process.returncode != 0:
                    failures.append(f"signoff sim for {job[0]} exited {process.returncode}; see {work / job[0]}.log")
    if failures:
        raise CharError("\n".join(failures))
    logs = {}
    for name, benches, corners, _ in runs:
        for bench in benches:
            for corner in corners:
                path = work / name / "spec" / bench / corner / "run.log"
                try:
                    logs[(bench, corner)] = path.read_text(errors="replace")
                except OSError as error:
                    raise CharError(f"can't read {path}: {error}") from None
    return logs
