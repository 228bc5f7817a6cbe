# ==============================================================================
# ngspice.py  Simulation sessions on the ngspice shared library
# ==============================================================================

from __future__ import annotations

import ctypes
import math
import re
from numbers import Real
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

LIBRARY         = Path("/usr/local/lib/libngspice.so")
DEFAULT_SEED    = 1
LOG_NAME        = "ngspice.log"
MESSAGE_LINES   = 20
MESSAGE_VECTORS = 40

# Every tran and resume fails once more than GUARD_POINTS accepted time
# points lie within GUARD_SPAN of simulated time, so that a transient held at
# a tiny step stops with the time it stuck at. The densest nanosecond of the
# clocked benches holds 52 points at a 50 or 100 ps largest step, and a run
# at a 5 ps largest step needs at least 200.
GUARD_SPAN      = 1e-9
GUARD_POINTS    = 5000

# The same settings as the .spiceinit that signoff writes for its own decks
# on this kit. libngspice reads no .spiceinit, so every session issues them
# before it sources a deck, and the kit's models then run under one mode.
SETTINGS = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

ANALYSES = {"ac", "dc", "disto", "noise", "op", "pz", "run", "sens", "sp", "tf", "tran"}
GUARDED  = {"tran", "resume"}
REFUSED  = {"quit", "exit", "bg_run", "bg_halt", "bg_resume", "bg_ctrl"}

# ngspice drops a breakpoint that lies within its smallest breakpoint spacing
# (5e-5 of the largest step) of an accepted time point, but "stop when time =
# T" holds only within 3 ULPs of T. Such a pause is never met and the run
# goes on to its stop time, so a pause on an equal time is refused: "stop
# when time ge T" is met one time point late instead.
EQUAL_TIME_STOP = re.compile(r"(?i)stop\s+when\s+time\s*(?:=|eq)\s*\S+")

# A line is taken as a failure when it matches any of these. Recovered
# trouble such as "Warning: singular matrix" followed by a good operating
# point is left alone, because the analysis itself decides the outcome.
FAILURE_PATTERNS = re.compile(
    r"\bError\b|(?i:error:|timestep too small|simulation\(s\) aborted|solution failed"
    r"|no such command|cannot recover|not parsed|interrupted due to error"
    r"|is not available or has zero length)"
)


class SimulationError(RuntimeError):
    """ngspice reported an error, or an analysis did not finish."""


class MissingVectorError(SimulationError, LookupError):
    """The requested vector is not in the plot of the last analysis."""


class SessionError(RuntimeError):
    """A session was opened or used in a way the shared library cannot serve."""


# ------------------------------------------------------------------------------
# Shared library
# ------------------------------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name",         ctypes.c_char_p),
        ("type",         ctypes.c_int),
        ("flags",        ctypes.c_short),
        ("real_data",    ctypes.POINTER(ctypes.c_double)),
        ("complex_data", ctypes.POINTER(ctypes.c_double)),
        ("length",       ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The one libngspice instance a process can hold."""

    def __init__(self, path: Path):
        try:
            self.handle = ctypes.CDLL(str(path))
        except OSError as error:
            raise SessionError(f"cannot load the ngspice shared library {path}: {error}") from None

        handle = self.handle
        handle.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit,
                                        ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        handle.ngSpice_Init.restype = ctypes.c_int
        handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        handle.ngSpice_Command.restype = ctypes.c_int
        handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        handle.ngSpice_CurPlot.argtypes = []
        handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        handle.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        handle.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        self.lines: list[str] = []
        self.listener = None
        self.exit_status: int | None = None

        # The callbacks are kept as attributes because ngspice calls them for
        # as long as the library is loaded, and ctypes frees unreferenced ones.
        self._send_char = _SendChar(self._on_char)
        self._send_stat = _SendStat(self._on_stat)
        self._controlled_exit = _ControlledExit(self._on_exit)
        status = handle.ngSpice_Init(self._send_char, self._send_stat, self._controlled_exit,
                                     None, None, None, None)
        if status != 0:
            raise SessionError(f"ngSpice_Init returned {status}")

    def _on_char(self, text: bytes, ident: int, user: int) -> int:
        line = text.decode("utf-8", errors="replace") if text else ""
        self.lines.append(line)
        if self.listener is not None:
            self.listener(line)
        return 0

    def _on_stat(self, text: bytes, ident: int, user: int) -> int:
        return 0

    def _on_exit(self, status: int, unload: bool, on_quit: bool, ident: int, user: int) -> int:
        self.exit_status = status
        return 0

    def command(self, text: str) -> tuple[int, list[str]]:
        self.lines = []
        status = self.handle.ngSpice_Command(text.encode())
        return status, self.lines

    def current_plot(self) -> str:
        name = self.handle.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector_names(self, plot: str) -> list[str]:
        names = self.handle.ngSpice_AllVecs(plot.encode())
        found = []
        if names:
            i = 0
            while names[i]:
                found.append(names[i].decode())
                i += 1
        return found

    def length(self, name: str) -> int:
        info = self.handle.ngGet_Vec_Info(name.encode())
        return max(info.contents.length, 0) if info else 0

    def real_slice(self, name: str, start: int, stop: int) -> np.ndarray:
        """A copy of values start to stop of a real vector, without copying the rest."""
        info = self.handle.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real_data or stop > info.contents.length:
            raise SimulationError(f"vector {name} holds no real values {start} to {stop}")
        return np.ctypeslib.as_array(info.contents.real_data, (stop,))[start:].copy()

    def vector(self, name: str) -> np.ndarray | None:
        info = self.handle.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        vector = info.contents
        if vector.length <= 0:
            return np.empty(0)
        if vector.real_data:
            return np.ctypeslib.as_array(vector.real_data, (vector.length,)).copy()
        pairs = np.ctypeslib.as_array(vector.complex_data, (vector.length, 2))
        return pairs[:, 0] + 1j * pairs[:, 1]


_library: _Library | None = None
_open_session: "Session | None" = None


def _shared_library() -> _Library:
    global _library
    if _library is None:
        _library = _Library(LIBRARY)
    if _library.exit_status is not None:
        raise SessionError(f"libngspice stopped with exit status {_library.exit_status} and cannot be "
                           "restarted in this process; start a new process")
    return _library


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice circuit kept loaded across many analyses.

    Only one session can be open per process, because libngspice keeps a single
    simulator instance. Sessions can follow one another once the previous one
    is closed.
    """

    def __init__(self, deck: Path, workdir: Path, seed: int = DEFAULT_SEED, guard_points: int = GUARD_POINTS):
        global _open_session
        deck = Path(deck).resolve()
        workdir = Path(workdir)
        if _open_session is not None:
            raise SessionError(f"an ngspice session on {_open_session.deck} is still open; "
                               "libngspice holds one session per process")
        if not deck.is_file():
            raise FileNotFoundError(f"deck {deck} does not exist")
        # ngspice keeps quotes as part of a file name, so a path that needs
        # them cannot be sourced at all.
        if re.search(r"[\s\"']", str(deck)):
            raise SessionError(f"deck path {deck} contains a space or quote, which ngspice cannot source")
        if isinstance(seed, bool) or not isinstance(seed, int) or seed <= 0:
            raise ValueError(f"seed must be a positive integer, got {seed!r}")
        if isinstance(guard_points, bool) or not isinstance(guard_points, int) or guard_points < 2:
            raise ValueError(f"guard_points must be an integer of at least 2, got {guard_points!r}")

        self.deck = deck
        self.guard_points = guard_points
        self.densest = (0, 0.0)
        self.workdir = workdir
        self.seed = seed
        self.library = _shared_library()
        self.plot: str | None = None
        self.closed = False

        workdir.mkdir(parents=True, exist_ok=True)
        self.log = open(workdir / LOG_NAME, "a", encoding="utf-8")
        self.log.write(f"# session on {deck}, seed {seed}\n")
        self.library.listener = self._record
        _open_session = self

        try:
            for setting in SETTINGS:
                self.command(setting)
            self.command(f"setseed {seed}")
            self.source_lines = self.command(f"source {deck}")
        except BaseException:
            self.close()
            raise

    def _record(self, line: str) -> None:
        self.log.write(line + "\n")

    # --------------------------------------------------------------------------
    # Commands
    # --------------------------------------------------------------------------

    def command(self, text: str) -> list[str]:
        """Runs one ngspice command and returns the lines it printed.

        tran and resume run under the time-step guard (GUARD_POINTS).
        """
        if self.closed:
            raise SessionError("the ngspice session is closed")
        text = text.strip()
        if not text or "\n" in text or "\r" in text:
            raise ValueError(f"expected one ngspice command, got {text!r}")
        verb = text.split()[0].lower()
        if verb in REFUSED:
            raise SessionError(f"'{verb}' would stop or detach the shared library and is not sent")
        if EQUAL_TIME_STOP.fullmatch(text):
            raise SessionError(f"'{text}' is not sent: ngspice drops a pause's breakpoint beside an accepted "
                               "time point and the run goes on past it; pause with 'stop when time ge T'")
        library = _shared_library()

        # reset parses the deck again and so draws every agauss/gauss anew.
        # Reseeding first makes it draw the mismatch of the first load.
        if verb == "reset":
            self.log.write(f"> setseed {self.seed}\n")
            library.command(f"setseed {self.seed}")

        try:
            lines = self._guarded(text, verb, library) if verb in GUARDED else self._send(text, library)
        except SimulationError:
            if verb in ANALYSES:
                self.plot = None
            raise

        if verb in ANALYSES:
            self.plot = library.current_plot()
        return [_strip_stream(line) for line in lines]

    def _send(self, text: str, library: _Library) -> list[str]:
        self.log.write(f"> {text}\n")
        status, lines = library.command(text)
        self.log.flush()

        failed = [line for line in lines if FAILURE_PATTERNS.search(line)]
        if library.exit_status is not None:
            failed.append(f"libngspice stopped with exit status {library.exit_status}")
        elif status != 0:
            failed.append(f"ngSpice_Command returned {status}")
        if failed:
            raise SimulationError(self._failure(text, lines, failed))
        return lines

    # --------------------------------------------------------------------------
    # Time-step guard
    # --------------------------------------------------------------------------

    def _guarded(self, text: str, verb: str, library: _Library) -> list[str]:
        """Runs tran or resume in stretches of guard_points accepted time points, checking each stretch.

        ngspice's own "stop after" pauses the analysis at a point count
        without forcing a time point, so the stretches leave the solution
        unchanged. The guard's stops are deleted again before returning,
        because a later analysis counts its points from zero.
        """
        checked = 0 if verb == "tran" else self._points(library)
        lines: list[str] = []
        while True:
            number = self._arm(library, checked + self.guard_points)
            try:
                stretch = self._send(text, library)
            finally:
                self._send(f"delete {number}", library)
            lines += stretch
            reached = self._points(library)
            self._check(library, checked, reached)
            met = [re.match(r"\s*(\d+)\s*: condition met", _strip_stream(line)) for line in stretch]
            if not any(found and int(found.group(1)) == number for found in met):
                return lines
            checked, text = reached, "resume"

    def _arm(self, library: _Library, points: int) -> int:
        """Sets the guard's stop after the given point count and returns its breakpoint number."""
        self._send(f"stop after {points}", library)
        listed = [_strip_stream(line).strip() for line in self._send("status", library)]
        found = [int(match.group(1)) for match in (re.fullmatch(rf"(\d+)\s+stop\s+after\s+{points}", line)
                                                    for line in listed) if match]
        if not found:
            raise SimulationError(f"ngspice did not list the guard's stop after {points} points")
        return found[-1]

    def _points(self, library: _Library) -> int:
        plot = library.current_plot()
        return library.length(f"{plot}.time") if plot else 0

    def _check(self, library: _Library, checked: int, reached: int) -> None:
        """Fails if the time points checked to reached crowd into GUARD_SPAN."""
        if reached <= checked:
            return
        limit = self.guard_points
        first = max(0, checked - limit)
        times = library.real_slice(f"{library.current_plot()}.time", first, reached)

        new = np.arange(checked - first, times.size)
        counts = new - np.searchsorted(times, times[new] - GUARD_SPAN, side="right") + 1
        densest = int(np.argmax(counts))
        if counts[densest] > self.densest[0]:
            self.densest = (int(counts[densest]), float(times[new[densest]]))

        if times.size > limit:
            spans = times[limit:] - times[:-limit]
            stuck = np.nonzero(spans < GUARD_SPAN)[0]
            if stuck.size:
                i = int(stuck[0])
                self.log.write(f"# time-step guard: {limit + 1} time points from {times[i]:.9e} "
                               f"to {times[i + limit]:.9e} s\n")
                raise SimulationError(
                    f"ngspice stuck at {times[i + limit] * 1e9:.6f} ns of simulated time: {limit + 1} accepted "
                    f"time points within {spans[i] * 1e12:.4g} ps, against a limit of {limit} a "
                    f"{GUARD_SPAN * 1e9:g} ns span (deck {self.deck})")

    def _failure(self, text: str, lines: list[str], failed: list[str]) -> str:
        shown = [line for line in lines if line.startswith("stderr")] + failed
        shown = list(dict.fromkeys(_strip_stream(line) for line in shown))
        if len(shown) > MESSAGE_LINES:
            shown = shown[:MESSAGE_LINES] + [f"... {len(shown) - MESSAGE_LINES} more lines in {self.log.name}"]
        return f"ngspice failed on '{text}' (deck {self.deck}):\n  " + "\n  ".join(shown)

    def tran(self, step: float, stop: float, max_step: float | None = None) -> None:
        """Runs a foreground transient and checks that it reached stop."""
        step = _number(step, "step")
        stop = _number(stop, "stop")
        text = f"tran {_format(step)} {_format(stop)}"
        if max_step is not None:
            text += f" 0 {_format(_number(max_step, 'max_step'))}"

        # Earlier plots are dropped so that many passes in one session do not
        # pile up output vectors. Vectors already read are copies.
        self.command("destroy all")
        self.command(text)

        time = self.vector("time")
        if time.size == 0 or time[-1] < stop * (1.0 - 1e-9):
            reached = time[-1] if time.size else 0.0
            self.plot = None
            raise SimulationError(f"ngspice transient stopped at {reached:.6g} s before {stop:.6g} s "
                                  f"(deck {self.deck})")

    def vector(self, name: str) -> np.ndarray:
        """A copy of vector name (such as v(out), out, i(v1) or time) of the last analysis."""
        if self.plot is None:
            raise MissingVectorError(f"vector '{name}' cannot be read: no analysis has finished "
                                     "since the deck was loaded or since the last failure")
        values = self.library.vector(f"{self.plot}.{name}")
        if values is None:
            names = sorted(self.library.vector_names(self.plot))
            held = ", ".join(names[:MESSAGE_VECTORS]) + (f" and {len(names) - MESSAGE_VECTORS} more"
                                                         if len(names) > MESSAGE_VECTORS else "")
            raise MissingVectorError(f"vector '{name}' is not in plot {self.plot}, which holds: {held}")
        return values

    def vector_names(self) -> list[str]:
        """Names of the vectors of the last analysis."""
        if self.plot is None:
            raise MissingVectorError("no analysis has finished since the deck was loaded or since the last failure")
        return sorted(self.library.vector_names(self.plot))

    def alter(self, device: str, parameter: str, value: float | Sequence[float]) -> None:
        """Sets an instance parameter, such as the dc or pwl of a source, for the next analysis."""
        if isinstance(value, (str, bytes)):
            raise ValueError(f"value of {device}[{parameter}] must be a number or numbers, got {value!r}")
        if isinstance(value, Real) and not isinstance(value, bool):
            text = _format(_number(value, f"{device}[{parameter}]"))
        else:
            items = [_format(_number(item, f"{device}[{parameter}]")) for item in value]
            if not items:
                raise ValueError(f"value of {device}[{parameter}] is empty")
            text = "[ " + " ".join(items) + " ]"
        self.command(f"alter @{device}[{parameter}] = {text}")

    def alterparam(self, values: Mapping[str, float]) -> None:
        """Changes .param values and reloads the circuit with the same mismatch draw."""
        if not values:
            raise ValueError("no parameters given")
        for name, value in values.items():
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise ValueError(f"parameter name {name!r} is not a plain identifier")
            self.command(f"alterparam {name}={_format(_number(value, name))}")
        self.command("reset")

    # --------------------------------------------------------------------------
    # Closing
    # --------------------------------------------------------------------------

    def close(self) -> None:
        global _open_session
        if self.closed:
            return
        try:
            count, time = self.densest
            self.log.write(f"# densest {GUARD_SPAN * 1e9:g} ns of simulated time: {count} accepted time points, "
                           f"ending at {time * 1e9:.4f} ns\n")
            if self.library.exit_status is None:
                for text in ("destroy all", "remcirc"):
                    self.log.write(f"> {text}\n")
                    self.library.command(text)
        finally:
            self.closed = True
            self.plot = None
            self.library.listener = None
            self.log.close()
            if _open_session is self:
                _open_session = None

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()


def _strip_stream(line: str) -> str:
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            return line[len(prefix):]
    return line.strip()


def _number(value: float, name: str) -> float:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _format(value: float) -> str:
    return f"{value:.12g}"
