"""Hand estimate of the comparator's input-referred noise from its input pair, against a noise bench run.

Run from the repository's root after a noise run, for example
python3 benches/comparator_noise_hand.py build/signoff/sar_adc.sim.noise/spec/noise/tt
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# one input device at the noise bench's bias: gate at the common mode, drain at the hold voltage,
# source at the tail node's level there
DEVICE_DECK = """* one comparator input device, channel noise at 1 GHz
.lib {library} tt
.temp {temperature}
vgate gate 0 dc {common_mode} ac 1
vsource source 0 {tail}
vdrain drain 0 {drain}
vsense drain inner 0
xinput inner gate source 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
hcurrent current 0 vsense 1
.control
noise v(current) vgate dec 10 1e8 1e10 1
setplot noise1
let current_noise = onoise_spectrum[10]
let gate_noise = inoise_spectrum[10]
echo "device $&current_noise $&gate_noise"
.endc
.end
"""


class HandError(Exception):
    pass


def values(text, key, count):
    """The numbers of the one line that starts with key."""
    pattern = re.compile(rf"^{key}" + rf"\s+({NUMBER})" * count + r"\s*$")
    found = [pattern.match(line.strip()) for line in text.splitlines() if line.strip().startswith(key + " ")]
    if len(found) != 1 or not found[0]:
        raise HandError(f"the log needs one line '{key}' with {count} numbers, it has {len(found)} such lines")
    numbers = [float(word) for word in found[0].groups()]
    if not all(math.isfinite(number) and number > 0 for number in numbers):
        raise HandError(f"the '{key}' line holds a value that is not positive: {numbers}")
    return numbers


def figure(text, name):
    match = re.search(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if not match:
        raise HandError(f"the post log has no '{name} = value' line")
    return float(match[1])


def noise_factor(current_noise, gate_noise, temperature):
    """gamma of S_id = 4 k T gamma gm, with gm = current noise over gate-referred noise."""
    transconductance = current_noise / gate_noise
    return current_noise ** 2 / (4 * BOLTZMANN * (temperature + 273.15) * transconductance), transconductance


def pair_sigma(gamma, transconductance, integration, temperature):
    """Input-referred sigma of a pair integrating its drain-current noise over the given time:
    two devices of 4 k T gamma / gm each, over a noise bandwidth of 1 / (2 T)."""
    density = 2 * 4 * BOLTZMANN * (temperature + 273.15) * gamma / transconductance
    return math.sqrt(density / (2 * integration))


def device_noise(common_mode, drain, tail, temperature):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise HandError(f"no kit library at {library}")
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "device.sp"
        deck.write_text(DEVICE_DECK.format(library=library, temperature=temperature, common_mode=common_mode,
                                           drain=drain, tail=tail))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    if done.returncode:
        raise HandError(f"ngspice failed on the device deck: {done.stderr[-500:]}")
    return values(done.stdout, "device", 2)


def main(argv):
    parser = argparse.ArgumentParser(prog="comparator_noise_hand.py")
    parser.add_argument("run", help="a noise run's folder, with run.log and post.log")
    parser.add_argument("--tail", type=float, default=0.048, help="tail node voltage in the .noise bias, V")
    parser.add_argument("--temperature", type=float, default=27.0)
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.run)
    try:
        run, post = (folder / "run.log").read_text(errors="replace"), (folder / "post.log").read_text(errors="replace")
    except OSError as error:
        raise HandError(f"can't read the run: {error}") from None
    (pair_transconductance,) = values(run, "transconductance", 1)
    (integration,) = values(run, "integration", 1)
    sigma_tran = figure(post, "sigma_tran_uv") * 1e-6
    sigma_noise = figure(post, "sigma_noise_uv") * 1e-6

    current_noise, gate_noise = device_noise(0.9, 1.8 - 0.25, options.tail, options.temperature)
    gamma, device_transconductance = noise_factor(current_noise, gate_noise, options.temperature)
    for name, factor in (("textbook", 2 / 3), ("kit", gamma)):
        sigma = pair_sigma(factor, pair_transconductance, integration, options.temperature)
        print(f"sigma_hand_{name}_uv = {sigma * 1e6:.1f}")
        print(f"tran_over_hand_{name} = {sigma_tran / sigma:.3f}")
        print(f"noise_over_hand_{name} = {sigma_noise / sigma:.3f}")
    print(f"gamma = {gamma:.3f}")
    print(f"device_transconductance_ms = {device_transconductance * 1e3:.4f}")
    print(f"pair_transconductance_ms = {pair_transconductance * 1e3:.4f}")
    print(f"integration_ps = {integration * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except HandError as error:
        print(f"comparator_noise_hand: {error}", file=sys.stderr)
        sys.exit(1)
