import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def write_deck(name, folder, header, netlist, values, templates=DECKS):
    """Fills a deck template. Analysis lines take numbers, because ngspice's control block
    does not expand parameters."""
    text = (Path(templates) / name).read_text()
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    fields.update({key.upper(): f"{value:.12g}" for key, value in values.items()})
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise SimulationError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    path = Path(folder) / name
    path.write_text(text)
    return path


def write_params(path, values):
    lines = [f".param {name}={value:.10g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(deck, outputs, timeout=1800):
    """Runs one deck in its own folder and checks that it wrote every file it promised."""
    folder = Path(deck).parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*(error|fatal)|timestep too small|singular matrix|aborted", line, re.I)]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{deck} failed (exit {result.returncode}): {'; '.join(problems[:3])}")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise SimulationError(f"{deck} wrote no {name}")
    return log


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    try:
        return path, np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable simulator output {path}: {error}") from None


def read_columns(path, count, repeats=False):
    """Reads a wrdata file, which pairs every vector with its scale: scale, value, scale, value ...
    With repeats, a time point written again (ngspice does so at breakpoints that meet the end of
    a run) is read once."""
    path, data = load_table(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * count}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    if repeats:
        data = data[np.concatenate(([True], np.diff(data[:, 0]) != 0))]
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise SimulationError(f"{path} has a scale that does not rise")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def read_complex_columns(path):
    """Reads a wrdata file of one complex vector: scale, real, imaginary."""
    path, data = load_table(path)
    if data.shape[0] < 3 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is not a complex sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


NOISE_LINE = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)\s*$")


def read_noise_contributions(path, bandwidth):
    """Per-generator output noise densities (V^2/Hz) from 'print all' of an integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    densities = {}
    for line in path.read_text(errors="replace").splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{path}: unreadable noise line '{line.strip()}'") from None
        densities[match.group(1)] = value ** 2 / bandwidth
    if "onoise_total" not in densities or len(densities) < 2:
        raise SimulationError(f"{path} holds no noise contributions")
    if not all(np.isfinite(value) for value in densities.values()):
        raise SimulationError(f"{path} holds noise that is not finite")
    return densities


def corner_from_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}
