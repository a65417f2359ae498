# =============================================================================
# deck.py : circuits, points and batch decks
# =============================================================================
from __future__ import annotations

import functools
import hashlib
import json
import re
import subprocess
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

# ngspice start-up for every run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class DeckError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Versions that enter every cache key
# -----------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    text = (out.stdout + out.stderr).strip()
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise DeckError(f"ngspice -v printed no version: {text[:200]!r}")
    return match.group(0)


# Modules that turn a rendered deck into figures: the batch deck and its control
# block, the ngspice run and its failure signals, the raw reader, the measurements
# and the cache's own checks. The code that builds a deck (strike, study, chain)
# needs no place here, because the deck text is in the key; nor does the code that
# reads figures afterwards, such as the chain's decoder.
MEASUREMENT_CODE = ("cache.py", "deck.py", "measure.py", "ngspice.py", "raw.py", "liberty/measure.py")


@functools.lru_cache(maxsize=None)
def code_version() -> str:
    """Digest of the measurement code and of the deck templates."""
    digest = hashlib.sha256()
    root = Path(str(resources.files("asqcrit")))
    paths = [root / name for name in MEASUREMENT_CODE] + sorted((root / "templates").glob("*.spice"))
    for path in paths:
        digest.update(path.relative_to(root).as_posix().encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


# -----------------------------------------------------------------------------
# Included files
# -----------------------------------------------------------------------------
_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.IGNORECASE)


@functools.lru_cache(maxsize=None)
def _file_digest(path: str, stamp: tuple[int, ...]) -> tuple[str, tuple[str, ...]]:
    text = Path(path).read_bytes().decode(errors="replace")
    children = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if match:
            children.append(match.group(2).strip("'\""))
    return hashlib.sha256(without_include_paths(text).encode()).hexdigest(), tuple(children)


def include_digest(text: str, base: Path) -> str:
    """Digest of the contents of every file that text includes, followed down.
    Paths are left out, of the deck and of every included file alike: the same
    files under another folder (a copy of the project, another run's header, a
    netlist file of signoff's that includes the project's cell) give the same
    digest."""
    digest = hashlib.sha256()
    seen: set[Path] = set()

    def visit(name: str, folder: Path) -> None:
        path = Path(name)
        if not path.is_absolute():
            path = folder / path
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise DeckError(f"included file {path} is missing")
        stat = path.stat()
        # ctime moves on every write, even where the mtime is restored
        stamp = (stat.st_ino, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns)
        sha, children = _file_digest(str(path), stamp)
        digest.update(f"{sha}\n".encode())
        for child in children:
            visit(child, path.parent)

    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if match:
            visit(match.group(2).strip("'\""), base)
    return digest.hexdigest()


def without_include_paths(text: str) -> str:
    """The deck text with the path of every include left out, for the cache key,
    which holds the included contents instead."""
    return "\n".join(_INCLUDE.sub(lambda m: f".{m.group(1)} <included>", line) for line in text.splitlines())


# -----------------------------------------------------------------------------
# Circuits and points
# -----------------------------------------------------------------------------
def template(name: str) -> Template:
    return Template(resources.files("asqcrit").joinpath(f"templates/{name}").read_text())


def fmt(value: float) -> str:
    return f"{value:.9g}"


@dataclass(frozen=True)
class Circuit:
    """A deck without its .control block, and the default of every parameter."""
    text:     str
    defaults: tuple[tuple[str, float], ...]
    key:      str = field(default="", compare=False)

    @classmethod
    def build(cls, text: str, defaults: dict[str, float]) -> "Circuit":
        if re.search(r"^\s*\.lib\b", text, re.IGNORECASE | re.MULTILINE):
            raise DeckError("a deck must not use .lib; write the section's own lines")
        digest = hashlib.sha256()
        for part in (without_include_paths(text), SPICEINIT, include_digest(text, Path.cwd()),
                     ngspice_version(), code_version()):
            digest.update(part.encode())
            digest.update(b"\0")
        return cls(text, tuple(sorted(defaults.items())), digest.hexdigest())


@dataclass(frozen=True)
class Point:
    circuit:  Circuit
    values:   tuple[tuple[str, float], ...]
    analysis: str
    stop:     float | None
    saves:    tuple[str, ...]
    measure:  str
    args:     tuple[tuple[str, object], ...]
    early:    tuple[str, ...] = ()
    steps:    int = 0      # time points after which an early-ending run fails; 0 for none

    @classmethod
    def make(cls, circuit: Circuit, values: dict[str, float], analysis: str,
             stop: float | None, saves: tuple[str, ...], measure: str,
             early: tuple[str, ...] = (), steps: int = 0, **args) -> "Point":
        names = dict(circuit.defaults)
        unknown = set(values) - set(names)
        if unknown:
            raise DeckError(f"parameters {sorted(unknown)} are not in the circuit")
        names.update(values)
        if early and (len(early) not in (1, 2) or stop is None):
            raise DeckError("an early end needs a transient and one or two stop conditions")
        if steps and stop is None:
            raise DeckError("a step count limit needs a transient")
        if not (isinstance(steps, int) and steps >= 0):
            raise DeckError(f"step count limit {steps!r} is not a whole number")
        return cls(circuit, tuple(sorted(names.items())), analysis, stop, tuple(saves),
                   measure, tuple(sorted(args.items())), tuple(early), steps)

    @functools.cached_property
    def key(self) -> str:
        body = json.dumps([self.circuit.key, [(n, fmt(v)) for n, v in self.values],
                           self.analysis, self.saves, self.measure, self.args, self.early, self.steps],
                          default=str)
        return hashlib.sha256(body.encode()).hexdigest()

    def control(self) -> str:
        lines = [f"echo asqcrit-point-begin {self.key}"]
        lines += [f"alterparam {name}={fmt(value)}" for name, value in self.values]
        lines.append("reset")
        if self.early:
            lines += self._early_run()
        elif self.steps:
            lines += ["delete all", f"stop after {self.steps}", self.analysis, *self._reached(), "delete all"]
        else:
            lines.append(self.analysis)
        lines.append(f"write {self.key}.raw {' '.join(self.saves)}".rstrip())
        lines += ["destroy all", f"echo asqcrit-point-end {self.key}"]
        return "\n".join(lines) + "\n"


    def _early_run(self) -> list[str]:
        # The transient pauses when the output leaves its rest level and, if it
        # did, resumes until the output is back, so that a returned pulse ends
        # its run at the return crossing and not at the end of the window.
        # "stop after" counts time points from the start of the run, and a run
        # that reaches it prints the line that fails its point.
        limit = [f"stop after {self.steps}"] if self.steps else []
        reached = self._reached()
        lines = ["delete all", *limit, f"stop when {self.early[0]}", self.analysis, *reached]
        if len(self.early) == 2:
            lines += ["let asq_end = time[length(time)-1]",
                      f"if asq_end < {fmt(self.stop * (1 - 1e-9))}"]
            if self.steps:
                lines += [f"if asq_steps < {self.steps}"]
            lines += ["delete all", *limit, f"stop when {self.early[1]}", "resume", *reached, "end"]
            if self.steps:
                lines += ["end"]
        return lines + ["delete all"]

    def _reached(self) -> list[str]:
        """Lines that print the failure of a run that reached its step count limit."""
        if not self.steps:
            return []
        return ["let asq_steps = length(time)", f"if asq_steps >= {self.steps}",
                f"echo asqcrit step count limit of {self.steps} time points reached", "end"]


def batch_deck(points: list[Point]) -> str:
    """One deck that loads the models once and runs every point in turn."""
    circuits = {p.circuit.key for p in points}
    if len(circuits) != 1:
        raise DeckError("a batch holds points of one circuit only")
    body = "".join(p.control() for p in points)
    return f"{points[0].circuit.text}\n.control\n{body}quit\n.endc\n.end\n"
