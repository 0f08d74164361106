import math
import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|not a valid .* line|"
                   r"unable to find definition|too (few|many) parameters|could not find a valid modelname", re.I | re.M)


class BenchError(RuntimeError):
    pass


def kit_models():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")


def kit_mismatch(device="hv_nmos"):
    text = (kit_models() / "models" / "sg13g2_moshv_mismatch.lib").read_text()
    found = dict(re.findall(rf"^\.param\s+sg13g2_{device}_(\w+)_mm\s*=\s*(\S+)", text, re.M))
    return {name: float(value) for name, value in found.items()}


def header(process="tt", temp=27, vdd=3.3, mismatch=False, seed=1):
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    lines = [f".lib {kit_models() / 'models' / 'cornerMOShv.lib'} {section}",
             f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: the {what} can't be read ({error.strerror})") from None


def deck(bench, cell, head, probes=()):
    title, _, body = _read(bench, "bench").partition("\n")
    if probes:
        body = body.replace(".endc", "\n".join([*probes, ".endc"]), 1)
    return f"{title}\n{head}{_read(cell, 'cell netlist')}\n{body}\n.end\n"


def run(text, folder, minutes=2, figure="vos_mv"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_models() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")
    (folder / "run.sp").write_text(text)

    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"PDK": "ihp-sg13g2"})
    except subprocess.TimeoutExpired as timeout:
        raise BenchError(f"ngspice ran past {minutes} minutes in {folder}") from timeout
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if errors or done.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}: " + (errors or [f"exit code {done.returncode}"])[0])
    values = {}
    for name, number in VALUE.findall(done.stdout):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise BenchError(f"{name} printed {number!r} in {folder}") from None
    if figure not in values or not math.isfinite(values[figure]):
        raise BenchError(f"no {figure} in {folder}/run.log")
    return values


def simulate(bench, cell, folder, figure, probes=(), seed=None):
    """One run of a bench on a stand-in cell at tt and 27 C, with one mismatch sample where a seed is given."""
    head = header() if seed is None else header(mismatch=True, seed=seed)
    return run(deck(bench, cell, head, probes), folder, figure=figure)


def square_law_vos_mv(vov, width_m1, width_m2, width_ref):
    return 1e3 * vov * (math.sqrt(width_ref / width_m2) - math.sqrt(width_ref / width_m1))


def pelgrom_sigma_mv(width_um, length_um, gm_over_id, device="hv_nmos"):
    kit = kit_mismatch(device)
    area = width_um * length_um
    threshold = kit["delvto"] / math.sqrt(area)
    # dl and dw are drawn once per device, as in the schematic. The extracted netlist draws them per finger.
    beta = math.hypot(kit["factuo"] / math.sqrt(area), kit["dl"] * 1e6 / length_um, kit["dw"] * 1e6 / width_um)
    return 1e3 * math.sqrt(2) * math.hypot(threshold, beta / gm_over_id)


def current_sigma_pct(width_um, length_um, gm_over_id, device="hv_nmos"):
    """Sigma of the current mismatch of two devices at one gate voltage, from the same Pelgrom terms."""
    return pelgrom_sigma_mv(width_um, length_um, gm_over_id, device) * gm_over_id / 10
