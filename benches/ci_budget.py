"""Times each CI item that exists, and the long runs outside CI, and writes doc/ci_budget.rst.

Run from the repository's root after a clean checkout: python3 benches/ci_budget.py --cores 2
"""

import argparse
import datetime
import os
import pathlib
import re
import subprocess
import sys

# (item of the plan's budget, runs, planned CPU-minutes, planned peak GB, commands, or where
# another item's run holds it, or None)
PLAN = [
    ("install and tests", "1", 5, 2, ["python3 -m pip install --quiet -e .[test]", "python3 -m pytest -q"]),
    ("build, including the logic macro", "1", 5, 2, ["make layouts rings rules macro merged"]),
    ("primitives on both kits, with their faults", "2 configurations", 8, 1,
     ["signoff run signoff/prims_sky130.toml", "signoff run signoff/prims_sg13g2.toml"]),
    ("OTA on both kits", "2 configurations", 8, 1, None),
    ("ADC DRC, LVS and extraction", "6 cells", 8, 3, ["signoff run signoff/sar_adc.toml"]),
    ("comparator offset (2 x 40 samples) and noise", "83", 6, 0.5, "in the sar_adc run above"),
    ("bootstrap and linearity (weights at 3 corners and 20 samples)", "26", 6, 0.5,
     "in the sar_adc run above; the bootstrap's parts are timed below"),
    ("record, 64 conversions at tt", "1", 20, 3, None),
    ("conversion, 2 inputs at 3 corners and 1 at 40 MS/s", "4", 20, 3, None),
    ("DEL9 fault: macro rebuild, extraction, conversion at 3 corners", "1", 18, 3, None),
    ("other ADC faults (two DNL, offset, LVS, two device stress)", "6", 6, 1, "in the sar_adc run above"),
]
# what exists of each item today
PARTS = {"ADC DRC, LVS and extraction": "sar_comparator, sar_dac, sar_bootstrap and sar_logic, with the "
                                       "comparator's offset and noise benches and fault, the DAC's linearity bench "
                                       "and three faults, and the bootstrap's stress bench and two faults, which the "
                                       "next rows count"}

# parts of the sar_adc run that one step added, timed on their own: (part, command)
STEP = [
    ("sar_bootstrap's stress bench at 3 corners", "signoff sim signoff/sar_adc.toml bootstrap --out build/budget/bootstrap"),
    ("the build of one sar_bootstrap fault (every layout, then its extraction)",
     "python3 -m olicap.build > /dev/null && make -o layouts merged_bootstrap"),
]

# long runs outside CI that the plan asks to time: (run, command)
LONG = [
    ("extracted logic macro at transistor level, 3 conversions at tt and 20 MS/s",
     "signoff extract signoff/sar_adc.toml sar_logic > /dev/null && "
     "python3 benches/sar_logic_char.py --netlist extracted --runs power_tt_code3 --jobs 1 --out build/budget/extracted"),
    ("sar_control as a d_cosim model beside sar_delay at transistor level, 3 conversions at ss_hot",
     "python3 benches/sar_logic_char.py --netlist cosim --runs rate_ss_hot_code3 --jobs 1 --out build/budget/cosim"),
]


def measure(command, cores):
    """CPU seconds and peak resident memory in MB of one command, from GNU time."""
    pinned = ["taskset", "-c", f"0-{cores - 1}"] if cores else []
    done = subprocess.run([*pinned, "/usr/bin/time", "-v", "bash", "-c", command], capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"ci_budget: '{command}' failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    user = float(re.search(r"User time \(seconds\): (\S+)", done.stderr)[1])
    system = float(re.search(r"System time \(seconds\): (\S+)", done.stderr)[1])
    peak = int(re.search(r"Maximum resident set size \(kbytes\): (\d+)", done.stderr)[1]) / 1024
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)", done.stderr)[1]
    return user + system, peak, wall


def table(header, rows):
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=None, help="hold every command to the first N cores")
    arguments = parser.parse_args()
    if arguments.cores is not None and not 1 <= arguments.cores <= os.cpu_count():
        parser.error(f"--cores takes 1 to {os.cpu_count()}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows = []
    for item, runs, minutes, gigabytes, commands in PLAN:
        if not commands:
            rows.append((item, runs, f"{minutes:g}", f"{gigabytes:g} GB", "not built yet", "", ""))
            continue
        if isinstance(commands, str):
            rows.append((item, runs, f"{minutes:g}", f"{gigabytes:g} GB", commands, "", ""))
            continue
        cpu, peak, walls = 0.0, 0.0, []
        for command in commands:
            seconds, megabytes, wall = measure(command, arguments.cores)
            cpu, peak = cpu + seconds, max(peak, megabytes)
            walls.append(wall)
        measured = f"{cpu / 60:.2f}" + (f" ({PARTS[item]})" if item in PARTS else "")
        rows.append((item, runs, f"{minutes:g}", f"{gigabytes:g} GB", measured, f"{peak / 1024:.2f} GB", " + ".join(walls)))

    step_rows = []
    for part, command in STEP:
        seconds, megabytes, wall = measure(command, arguments.cores)
        step_rows.append((part, f"``{command}``", f"{seconds / 60:.2f}", f"{megabytes / 1024:.2f} GB", wall))

    long_rows = []
    for run, command in LONG:
        seconds, megabytes, wall = measure(command, arguments.cores)
        long_rows.append((run, f"``{command}``", f"{seconds / 60:.2f}", f"{megabytes / 1024:.2f} GB", wall))

    machine = (f"with every command held to {arguments.cores} of the machine's {os.cpu_count()} cores by taskset"
               if arguments.cores else f"on a machine with {os.cpu_count()} cores")
    budget = table(("CI item", "runs", "planned CPU-minutes", "planned peak", "measured CPU-minutes", "measured peak",
                    "wall time"), rows)
    long_table = table(("run", "command", "CPU-minutes", "peak", "wall time"), long_rows) if long_rows else ""
    step_table = table(("part", "command", "CPU-minutes", "peak", "wall time"), step_rows)

    text = f"""CI budget
=========

.. Written by benches/ci_budget.py; run it again rather than editing this file.

CI must end within 60 minutes on a machine with 2 cores and 24 GB, which gives 120 CPU-minutes.
The plan keeps 10 of them spare. The table holds the plan's budget for each item and, for each
item that exists, the CPU time (user and system, every process) and the peak resident memory of
one process that ``benches/ci_budget.py`` measured at commit {commit} on {datetime.date.today()},
{machine}.

{budget}

An item that grows past its budget is made cheaper first (fewer probed nodes, C-only parasitics
inside the logic macro, the longest time step that settling allows), never by dropping a corner,
an input or a fault.

Parts of the sar_adc run
------------------------

Signoff runs a configuration as a whole, so these parts of the sar_adc run are also timed on their
own, in the same run and on the same cores. A fault repeats its build and then the rows it fails.

{step_table}
"""
    if long_table:
        text += f"""
Long runs outside CI
--------------------

These runs are not part of CI. They are timed so that the mixed-signal and full-tile benches of
later steps can be planned from them, in the same run and on the same cores as the table above.

{long_table}
"""
    pathlib.Path("doc/ci_budget.rst").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
