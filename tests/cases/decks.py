"""Runs a bench deck of benches/ on netlists of our choosing, with the kit's typical models and supply."""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SUPPLY = {"sky130": 1.8, "sg13g2": 1.2}


def run_bench(bench, netlists, folder, extra_control=(), kit="sky130"):
    """The bench's circuit and control block after the given netlists; returns ngspice's output."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if extra_control:
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
        body[end:end] = list(extra_control)
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    if kit == "sky130":
        models = [f".lib {pdk / 'sky130A' / 'libs.tech' / 'combined' / 'sky130.lib.spice'} tt"]
        # the kit's models need ngspice's HSPICE-compatible parsing, as in the kit's own spinit
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    elif kit == "sg13g2":
        tech = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice"
        models = [f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_tt", f".lib {tech / 'models' / 'cornerCAP.lib'} cap_typ"]
        # the kit's .spiceinit loads the PSP model and resolves its paths from PDK_ROOT and PDK
        shutil.copy(tech / ".spiceinit", folder / ".spiceinit")
        environment |= {"PDK_ROOT": str(pdk), "PDK": "ihp-sg13g2"}
    else:
        raise ValueError(f"no models for kit {kit!r}")
    # a later .param wins, as when signoff feeds each corner's supply
    supply = [f".param vdd={SUPPLY[kit]}"]
    deck = [f"* {bench} on test netlists", *models, *(f".include {path}" for path in netlists), *body, *supply, ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=600)
    if done.returncode or re.search(r"(?mi)^\s*error\b|\berror:", done.stdout + done.stderr):
        raise AssertionError(f"ngspice failed on {bench}:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def values(text, name):
    """Every value printed as 'name = number', in order."""
    found = []
    for line in text.splitlines():
        left, _, right = line.partition("=")
        if left.strip().lower() == name.lower() and right.split():
            found.append(float(right.split()[0]))
    return found
