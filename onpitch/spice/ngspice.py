"""ngspice in batch mode on the kit's models, one thread a run."""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from onpitch import kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)
FAILED = re.compile(r"\bfailed\b", re.IGNORECASE)
PLACEHOLDER = re.compile(r"\$[A-Z][A-Z_]*\b")
# ngspice rewrites this line in place, ended by a carriage return, about four times a second of its own time
REFERENCE = re.compile(rb"Reference value\s*:\s*(\S+)\r")

# Gear integration keeps the supply currents free of the trapezoidal rule's ringing
OPTIONS = ".option method=gear reltol=1e-4"

# Control lines that make `wrdata` write what read_columns reads
WRDATA_SETTINGS = ("set wr_singlescale", "set wr_vecnames")


class NgspiceError(Exception):
    pass


def node(pin: str) -> str:
    """A bench's net for a pin, lower case as ngspice keeps it, with an underscore for any other character
    than a letter, a digit or an underscore."""
    return re.sub(r"\W", "_", pin.lower())


def write_spiceinit(folder: Path) -> Path:
    """The kit's .spiceinit plus one thread, which the kit's file does not set."""
    source = kit.root() / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise NgspiceError(f"{source} is missing")
    text = source.read_text()
    if not text.endswith("\n"):
        text += "\n"
    path = folder / ".spiceinit"
    path.write_text(text + "set num_threads=1\n")
    return path


def fill(name: str, text: str, values: dict) -> str:
    filled = {"PDK_ROOT": str(kit.root().parent), **{key: str(value) for key, value in values.items()}}
    # longest first, so $PDK_ROOT is never taken for a shorter key
    for key in sorted(filled, key=len, reverse=True):
        text = text.replace(f"${key}", filled[key])
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise NgspiceError(f"{name}: no value for {', '.join(left)}")
    return text


def parse_figures(name: str, output: str) -> dict[str, float]:
    """Every `name = number` line of ngspice's output. Later lines win."""
    figures = {}
    for line in output.splitlines():
        if FAILED.search(line):
            raise NgspiceError(f"{name}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        figure, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise NgspiceError(f"{name}: figure {figure} is not a number ({value or 'empty'})")
        figures[figure] = float(value)
    return figures


def read_columns(path: Path) -> dict[str, list[float]]:
    """The vectors that `wrdata` wrote under WRDATA_SETTINGS, by name."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path.name}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise NgspiceError(f"{path.name}: no data")
    names = [name.lower() for name in lines[0].split()]
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise NgspiceError(f"{path.name}: line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NgspiceError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise NgspiceError(f"{path.name}: line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(lines) < 3:
        raise NgspiceError(f"{path.name}: fewer than two samples")
    return columns


def references(buffer: bytes) -> tuple[list[float], bytes]:
    """The reference values (simulated times) of whole progress lines, and the tail that may end one."""
    found = []
    for match in REFERENCE.finditer(buffer):
        try:
            found.append(float(match.group(1)))
        except ValueError:
            continue
    return found, buffer[-64:]


def text_of(data: bytes) -> str:
    """Output decoded as subprocess's text mode does, every carriage return a line end."""
    return data.decode(errors="replace").replace("\r\n", "\n").replace("\r", "\n")


def simulate(command: list[str], folder: Path, environment: dict, progress=None) -> tuple[int, str, str]:
    """Exit code, standard output and standard error of ngspice, with each reference value passed to `progress`."""
    process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    errors = []
    reader = threading.Thread(target=lambda: errors.append(process.stderr.read()))
    reader.start()
    chunks, tail = [], b""
    while chunk := process.stdout.read1(1 << 16):
        chunks.append(chunk)
        if progress is not None:
            found, tail = references(tail + chunk)
            if found:
                progress(found[-1])
    process.wait()
    reader.join()
    return process.returncode, text_of(b"".join(chunks)), text_of(errors[0] if errors else b"")


def run(deck: Path, folder: Path, values: dict | None = None, expected=(), progress=None) -> dict[str, float]:
    """Run one deck in folder and return its figures.

    `values` fills the deck's $NAME placeholders besides $PDK_ROOT, and every name in
    `expected` must be among the figures. `progress` takes each simulated time that ngspice reports.
    """
    deck = Path(deck)
    name = deck.name
    if not deck.is_file():
        raise NgspiceError(f"{name}: deck is missing ({deck})")
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError(f"{name}: ngspice is not on PATH")
    text = fill(name, deck.read_text(), values or {})

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / name).write_text(text)

    # The kit's .spiceinit finds its OSDI models through $PDK_ROOT/$PDK.
    environment = dict(os.environ, PDK=kit.KIT)
    returncode, stdout, stderr = simulate([program, "-b", name], folder, environment, progress)
    (folder / f"{deck.stem}.out").write_text(stdout + stderr)

    if returncode != 0:
        tail = " | ".join(line.strip() for line in stderr.splitlines() if line.strip())[-400:]
        raise NgspiceError(f"{name}: ngspice exit {returncode}: {tail}")
    for line in (stdout + "\n" + stderr).splitlines():
        if ERROR.search(line):
            raise NgspiceError(f"{name}: {line.strip()}")
    figures = parse_figures(name, stdout)
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise NgspiceError(f"{name}: figure {', '.join(missing)} is missing")
    return figures


def run_all(calls: dict, workers: int, finished=None) -> dict:
    """Each call's result by its key, `workers` calls at a time in the order given, and each key passed to
    `finished` as its call ends.

    The first failure stops what has not started and is raised."""
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(call): key for key, call in calls.items()}
        try:
            for future in concurrent.futures.as_completed(futures):
                found[futures[future]] = future.result()
                if finished is not None:
                    finished(futures[future])
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return found
