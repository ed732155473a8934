"""Running ngspice decks and reading the tables they write."""
import os
import subprocess

from .measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimulationError(RuntimeError):
    pass


def read_table(path):
    """Reads a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no table was written")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: table has no data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields against {len(names)} names")
        try:
            values = [float(v) for v in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def complex_column(table, name):
    """The complex vector that wrdata wrote as real(name) and imag(name)."""
    try:
        re_part, im_part = table[f"real({name})"], table[f"imag({name})"]
    except KeyError:
        raise MeasureError(f"no real and imaginary columns for {name}") from None
    return [complex(a, b) for a, b in zip(re_part, im_part)]


def run(deck, folder, name):
    """Writes deck to folder/name.sp, runs ngspice in batch mode there, returns the log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                     f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                              text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice timed out") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {done.returncode}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "could not find a valid modelname" in low:
            raise SimulationError(f"{path}: {line.strip()}")
    return log
