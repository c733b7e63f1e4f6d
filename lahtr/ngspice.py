"""One ngspice session in this process, through libngspice, so that a search runs many short transients on one loaded deck.

    with Session(log_path) as s:
        s.load(deck_path)                  # source a circuit (no .control needed)
        s.command("alter vsense dc=1.7")
        s.tran("2p", "16n")
        t, flag = s.vector("time"), s.vector("v(xdut.flag)")
        s.destroy()                        # drop old plots

Everything ngspice prints goes to the log, never to stdout. A command fails (SimulationError) on
any line that signoff counts as an error (the same pattern), on a non-zero return of
ngSpice_Command, and on ngspice's controlled exit, after which the library can't be used again in
this process.

Start-up file. The ngspice program reads ./.spiceinit, else $SPICE_USERINIT_DIR/.spiceinit, else
$HOME/.spiceinit. libngspice 45 reads only ./.spiceinit, and knows no SPICE_USERINIT_DIR; its
ngSpice_nospiceinit crashes when called before ngSpice_Init. So the library is started in an
empty folder, and the session then sends the
lines of the start-up file that the program would read (or of the one given) as commands, then
`set num_threads=1`. A SPICE_USERINIT_DIR that holds no .spiceinit is an error. Other
environment variables (PDK_ROOT, PDK) are the process's own, which the library shares.

Found on this machine (ngspice-45 shared library; tests/test_ngspice.py runs all but the costs,
which were measured in single runs outside the tests):
- `alter vname dc=1.7` on a DC source takes effect in the next transient, without reset.
- `alter @vname[pwl] = [ t1 v1 t2 v2 ... ]` on a PWL source takes effect in the next transient,
  without reset, also with more points than before; `alter vname pwl = [ ... ]` does the same.
- In tt_mm with `.option seed=5`, `alterparam name=value` then `reset` keeps the mismatch draw:
  an nfet's drain current reads the same to the last bit before and after; seed 6 draws another.
  alterparam + reset costs about 0.01 s on a one-device deck.
- A missing deck file or a `.model` card without a type makes the library exit (controlled
  exit), after which it is dead in this process; load() checks that the file exists first. A
  deck with a bad instance line or an unknown parameter raises SimulationError and leaves no circuit.
- Costs, CPU seconds of one core: loading the kit by `.lib .../sky130.lib.spice tt` (or tt_mm)
  4.3 to 5.9 s; the same section written out as its .param and .include lines (as a command
  bench's $SIGNOFF_HEADER is) 0.2 to 0.4 s, with identical results. One 16 ns transient of one
  inverter at a 2 ps step 0.10 s. Each further `.lib` load in one process takes about twice as
  long as the one before (5.7, 11.5, 22 s), with or without remcirc, as in the ngspice program
  (three sources in one batch run: 41 s); loads of the written-out form stay at 0.2 s.
"""

import ctypes
import ctypes.util
import os
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

# The lines of a log that signoff counts as errors (the same pattern as its ngspice runs), and the transient's own failures.
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")
_ALSO = re.compile(r"Timestep too small|simulation\(s\) aborted", re.I)
LONGEST_COMMAND = 900  # characters: an alter of a PWL of 1169 came back with its last points wrong
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SimulationError(RuntimeError):
    """ngspice failed, printed an error, or the session can't run."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_state = {"lib": None, "session": None, "exited": None, "callbacks": None}


def library_path():
    """The libngspice to load: $LAHTR_LIBNGSPICE, else the one the linker finds, else /usr/local/lib/libngspice.so."""
    return os.environ.get("LAHTR_LIBNGSPICE") or ctypes.util.find_library("ngspice") or "/usr/local/lib/libngspice.so"


def seconds(value):
    """A SPICE number ('16n', '2p', '1.5e-9', 3e-9) as a float, in its own unit (seconds for a time)."""
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f)?[a-z]*", str(value).strip().lower())
    if not match:
        raise SimulationError(f"{value!r} is not a SPICE number")
    return float(match[1]) * _SCALE.get(match[2], 1.0)


def _on_text(text, _id, _data):
    session = _state["session"]
    line = text.decode(errors="replace")
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            line = line[len(prefix):]
            break
    else:
        line = line.removeprefix("stdout").removeprefix("stderr")
    if session is not None:
        session._line(line)
    return 0


def _on_status(_text, _id, _data):
    return 0


def _on_exit(status, _unload, _quit, _id, _data):
    _state["exited"] = status
    session = _state["session"]
    if session is not None:
        session._line(f"(libngspice made a controlled exit, status {status})")
    return 0


def _on_background(_running, _id, _data):
    return 0


def _library():
    """libngspice, loaded and started once per process, with no start-up file of its own."""
    if _state["lib"] is not None:
        return _state["lib"]
    path = library_path()
    try:
        lib = ctypes.CDLL(path)
    except OSError as error:
        raise SimulationError(f"can't load libngspice from {path}: {error}") from None
    lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p, ctypes.c_void_p, _BGThreadRunning, ctypes.c_void_p]
    lib.ngSpice_Init.restype = ctypes.c_int
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngSpice_Command.restype = ctypes.c_int
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    lib.ngSpice_CurPlot.restype = ctypes.c_char_p
    callbacks = (_SendChar(_on_text), _SendStat(_on_status), _ControlledExit(_on_exit), _BGThreadRunning(_on_background))
    _state["callbacks"] = callbacks  # kept alive for the library's lifetime
    folder = os.getcwd()
    with tempfile.TemporaryDirectory() as empty:  # no .spiceinit where the library looks for one
        os.chdir(empty)
        try:
            with _quiet(os.devnull):
                code = lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)
        finally:
            os.chdir(folder)
    if code != 0:
        raise SimulationError(f"ngSpice_Init returned {code}")
    _state["lib"] = lib
    return lib


class _quiet:
    """Send the process's file descriptors 1 and 2 to a file while ngspice runs, so that nothing it writes directly reaches stdout."""

    def __init__(self, path):
        self.path = path

    def __enter__(self):
        for stream in (sys.stdout, sys.stderr):
            stream.flush()
        self.saved = [os.dup(1), os.dup(2)]
        target = os.open(self.path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
        os.dup2(target, 1)
        os.dup2(target, 2)
        os.close(target)
        return self

    def __exit__(self, *_):
        for stream in (sys.stdout, sys.stderr):
            stream.flush()
        for fd, saved in zip((1, 2), self.saved):
            os.dup2(saved, fd)
            os.close(saved)


def _start_file(spiceinit):
    """The .spiceinit that the ngspice program would read (or the one given), or None."""
    if spiceinit is not None:
        path = Path(spiceinit)
        if not path.is_file():
            raise SimulationError(f"no start-up file {path}")
        return path
    if Path(".spiceinit").is_file():
        return Path(".spiceinit").resolve()
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder:
        path = Path(folder, ".spiceinit")
        if not path.is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR is {folder}, which holds no .spiceinit")
        return path
    home = os.environ.get("HOME")
    if home and Path(home, ".spiceinit").is_file():
        return Path(home, ".spiceinit")
    return None


class Session:
    """The one ngspice session of this process. log_path receives all ngspice output.

    spiceinit names a start-up file to use instead of the one the ngspice program would find.
    Counters: transients (runs of tran started), timepoints (points of the finished ones) and cpu_seconds
    (this process's CPU time inside ngspice calls).
    """

    def __init__(self, log_path, spiceinit=None):
        self.log_path = Path(log_path)
        self.spiceinit = spiceinit
        self.transients = 0
        self.timepoints = 0
        self.cpu_seconds = 0.0
        self.circuit = False
        self.open = False
        self._seen = []

    def __enter__(self):
        if _state["session"] is not None:
            raise SimulationError("another ngspice Session is open in this process (libngspice holds global state)")
        if _state["exited"] is not None:
            raise SimulationError(f"libngspice made a controlled exit (status {_state['exited']}) earlier in this process and can't be used again")
        self.log_path.parent.mkdir(parents=True, exist_ok=True)
        self._log = open(self.log_path, "w")
        self._scratch = tempfile.NamedTemporaryFile(prefix="ngspice-", suffix=".out", delete=False)
        self._scratch.close()
        _state["session"] = self
        self.open = True
        try:
            _library()
            self.command("destroy all")
            start = _start_file(self.spiceinit)
            if start is not None:
                self._log.write(f"# start-up file {start}\n")
                for line in start.read_text().splitlines():
                    if line.strip() and not line.lstrip().startswith("*"):
                        self.command(line.strip())
            self.command("set num_threads=1")
        except BaseException:
            self.close()
            raise
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        """Remove this session's circuit and plots and free the library for another Session."""
        if not self.open:
            return
        try:
            if _state["exited"] is None and _state["lib"] is not None:
                if self.circuit:
                    self._call("remcirc")
                self._call("destroy all")
        finally:
            self.open = False
            _state["session"] = None
            self._log.close()
            os.unlink(self._scratch.name)

    def _line(self, line):
        self._log.write(line + "\n")
        self._seen.append(line)

    def _call(self, text):
        """Run one ngspice command; return (return code, lines printed)."""
        lib = _state["lib"]
        self._seen = []
        before = time.process_time()
        with _quiet(self._scratch.name):
            code = lib.ngSpice_Command(text.encode())
        self.cpu_seconds += time.process_time() - before
        self._drain()
        return code, list(self._seen)

    def _drain(self):
        """Move what ngspice wrote past its callback, to file descriptors 1 and 2, into the log."""
        with open(self._scratch.name, "r+", errors="replace") as scratch:
            direct = scratch.read().splitlines()
            scratch.truncate(0)
        for line in direct:
            self._line(line)
        self._log.flush()

    def command(self, text):
        """Run any ngspice command. Returns the lines it printed; raises SimulationError on an error line,
        a non-zero return or a controlled exit."""
        if not self.open:
            raise SimulationError("the session is not open")
        if _state["exited"] is not None:
            raise SimulationError(f"libngspice made a controlled exit (status {_state['exited']}); it can't run {text!r}")
        if "\n" in text:
            raise SimulationError("one command a call, without line breaks")
        if len(text) > LONGEST_COMMAND:
            raise SimulationError(f"a command of {len(text)} characters: ngspice garbles one past about 1000, "
                                  f"so keep to {LONGEST_COMMAND} ({text[:60]}...)")
        self._log.write(f"# command: {text}\n")
        code, lines = self._call(text)
        bad = [line.strip() for line in lines if _ERROR.search(line) or _ALSO.search(line)]
        if _state["exited"] is not None:
            raise SimulationError(f"{text!r}: libngspice made a controlled exit: {'; '.join(bad[:3])} (see {self.log_path})")
        if code != 0 or bad:
            raise SimulationError(f"{text!r}: {'; '.join(bad[:3]) or f'ngSpice_Command returned {code}'} (see {self.log_path})")
        return lines

    def load(self, deck_path):
        """Source a deck file (a title line, then the circuit; .control is not needed). Raises SimulationError
        on a missing file or any error line; the previous circuit of this session is removed first."""
        path = Path(deck_path).resolve()
        if not path.is_file():
            raise SimulationError(f"no deck {path}")
        if re.search(r"\s", str(path)):
            raise SimulationError(f"the deck's path {path} holds white space, which ngspice's source splits")
        if self.circuit:
            self.command("remcirc")
            self.circuit = False
        self.destroy()
        lines = self.command(f"source {path}")
        if not any(line.startswith("Circuit:") for line in lines):
            raise SimulationError(f"sourcing {path} loaded no circuit (see {self.log_path})")
        self.circuit = True

    def tran(self, step, stop):
        """Run one transient (blocking): step and stop as SPICE numbers or seconds. Raises SimulationError
        if it fails or ends before stop."""
        if not self.circuit:
            raise SimulationError("no circuit loaded")
        self.transients += 1  # counted when started, so that a failed one counts too
        self.command(f"tran {step} {stop}")
        plot = (_state["lib"].ngSpice_CurPlot() or b"").decode()
        if not plot.startswith("tran"):
            raise SimulationError(f"the transient left no transient plot (current plot {plot!r})")
        time = self.vector("time")
        self.timepoints += len(time)
        end = time[-1]
        if end < seconds(stop) * (1 - 1e-9):
            raise SimulationError(f"the transient ended at {end:.4e} s, before {stop}")

    def vector(self, name):
        """A copy of a real vector of the current plot (volts, amperes or seconds), e.g. 'time', 'v(xdut.flag)', 'i(vdd)'."""
        if not self.open or _state["exited"] is not None:
            raise SimulationError("the session can't be read")
        self._seen = []
        with _quiet(self._scratch.name):
            info = _state["lib"].ngGet_Vec_Info(name.encode())
        self._drain()
        if not info:
            raise SimulationError(f"no vector {name} in the current plot")
        vector = info.contents
        if not vector.v_realdata or vector.v_length < 1:
            raise SimulationError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def destroy(self):
        """Drop every plot but the constants, so that memory stays flat over many transients."""
        self.command("destroy all")
