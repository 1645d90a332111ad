import ctypes
import ctypes.util
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from check_state import FLAGS

_libc = ctypes.CDLL(None)


class SpiceError(RuntimeError):
    pass


class FlaggedPoint(SpiceError):
    """An operating point that ngspice ended but flagged; lines holds the flags."""

    def __init__(self, lines):
        super().__init__("ngspice flagged the operating point:\n" + "\n".join(lines[:20]))
        self.lines = lines


# ERROR PATTERNS
# A failed operating point falls back to a transient op without saying so in its
# result, so the fallback itself counts as a failure.
FAILURES = [
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"source stepping failed", re.I),
    re.compile(r"transient op started", re.I),
    re.compile(r"circuit not parsed", re.I),
    re.compile(r"no such vector|is not available or has zero length", re.I),
    re.compile(r"can not be reused", re.I),
]

LIBRARY_PLACES = ["/usr/local/lib/libngspice.so", "/usr/lib/libngspice.so",
                  "/usr/lib/x86_64-linux-gnu/libngspice.so"]


# LIBRARY
class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(ctypes.c_double)),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


def find_library():
    """Path of libngspice: $NGSPICE_LIBRARY, the usual install places, then ldconfig."""
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        if not Path(named).is_file():
            raise SpiceError(f"NGSPICE_LIBRARY={named} does not exist")
        return named
    for place in LIBRARY_PLACES:
        if Path(place).is_file():
            return place
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise SpiceError("libngspice not found; set NGSPICE_LIBRARY")


def find_spiceinit(directory=None):
    """The .spiceinit that the ngspice binary would read for a run in directory."""
    places = [Path(directory or os.getcwd())]
    if os.environ.get("SPICE_USERINIT_DIR"):
        places.append(Path(os.environ["SPICE_USERINIT_DIR"]))
    if os.environ.get("HOME"):
        places.append(Path(os.environ["HOME"]))
    for place in places:
        if (place / ".spiceinit").is_file():
            return place / ".spiceinit"
    return None


class _Library:
    """The one libngspice of this process. It is initialised once, because a second
    ngSpice_Init forgets the OSDI devices that the first loaded."""

    def __init__(self, path, init_text):
        self.path = path
        self.init_text = init_text
        self.lines = []
        self.exited = None
        self.dll = ctypes.CDLL(path)
        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_Command.restype = ctypes.c_int
        self.dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.dll.ngSpice_Circ.restype = ctypes.c_int
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.dll.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.dll.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.dll.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)

        # callbacks must outlive the library
        self._send_char = _SendChar(self._on_char)
        self._send_stat = _SendStat(lambda text, ident, user: 0)
        self._exit = _ControlledExit(self._on_exit)

        # ngspice reads .spiceinit from the working folder at initialisation, so the
        # chosen text is put in a folder of its own for that moment.
        with tempfile.TemporaryDirectory(prefix="spice_session_") as folder:
            if init_text is not None:
                Path(folder, ".spiceinit").write_text(init_text)
            here = os.getcwd()
            os.chdir(folder)
            try:
                status = self.dll.ngSpice_Init(self._send_char, self._send_stat, self._exit,
                                               None, None, None, None)
            finally:
                os.chdir(here)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")
        self.check(self.lines, "initialisation")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _on_exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def check(self, lines, what):
        if self.exited is not None:
            raise SpiceError(f"ngspice exited with status {self.exited} during {what}")
        bad = [line for line in lines if any(pattern.search(line) for pattern in FAILURES)]
        if bad:
            raise SpiceError(f"ngspice failed in {what}:\n" + "\n".join(bad[:20]))


_library = None


def _strings(pointer):
    names = []
    if pointer:
        index = 0
        while pointer[index]:
            names.append(pointer[index].decode())
            index += 1
    return names


# SESSION
class SpiceSession:
    """One ngspice session on the shared library.

    The .spiceinit is found as the ngspice binary finds it (the working folder, then
    $SPICE_USERINIT_DIR, then $HOME), unless init_lines gives its lines explicitly.
    A session keeps its mismatch sample across alterparam and reset.
    """

    def __init__(self, init_lines=None, directory=None, library=None):
        global _library
        if init_lines is not None:
            init_text = "\n".join(init_lines) + "\n"
        else:
            found = find_spiceinit(directory)
            init_text = found.read_text() if found else None
        path = library or find_library()
        if _library is None:
            _library = _Library(path, init_text)
        elif _library.path != path or _library.init_text != init_text:
            raise SpiceError("libngspice is already initialised in this process with another "
                             "library or .spiceinit; run this session in a process of its own")
        self._lib = _library
        self._first_line = len(self._lib.lines)
        self._circuits = 0
        self.closed = False

    # OUTPUT
    @property
    def output(self):
        """Every line ngspice printed in this session."""
        return self._lib.lines[self._first_line:]

    def _run(self, action, what, check):
        if self.closed:
            raise SpiceError("the session is closed")
        start = len(self._lib.lines)
        status = _catching_output(action, self._lib.lines)
        lines = self._lib.lines[start:]
        if check:
            self._lib.check(lines, what)
            if status != 0:
                raise SpiceError(f"ngspice returned {status} for {what}:\n" + "\n".join(lines[-20:]))
        return lines

    # DECK
    def load(self, deck, replace=None, check=True):
        """Load a deck given as text or as a path. replace maps strings to substitute,
        for example {"$ROOT": "/path/to/project"}. Relative includes in a deck read
        from a path are resolved against the deck's folder."""
        if isinstance(deck, os.PathLike) or ("\n" not in deck and Path(deck).is_file()):
            path = Path(deck).resolve()
            text = path.read_text()
            folder = path.parent
        else:
            text = deck
            folder = None
        for old, new in (replace or {}).items():
            text = text.replace(old, str(new))
        lines = text.splitlines()
        if not lines or not lines[0].strip():
            raise SpiceError("a deck needs a title line")
        if folder is not None:
            lines = [_absolute_include(line, folder) for line in lines]
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        output = self._run(lambda: self._lib.dll.ngSpice_Circ(array), "loading the deck", check)
        self._circuits += 1
        return output

    # COMMANDS
    def command(self, line, check=True):
        """Run one ngspice command and return the lines it printed."""
        return self._run(lambda: self._lib.dll.ngSpice_Command(line.encode()), line, check)

    def op(self):
        lines = self.command("op")
        flagged = op_flags(lines)
        if flagged:
            raise FlaggedPoint(flagged)
        return lines

    def tran(self, step, stop, start=None, max_step=None, uic=False):
        words = ["tran", str(step), str(stop)]
        if start is not None or max_step is not None:
            words.append(str(start or 0))
        if max_step is not None:
            words.append(str(max_step))
        if uic:
            words.append("uic")
        return self.command(" ".join(words))

    def alter(self, target, value):
        return self.command(f"alter {target} = {value}")

    def alterparam(self, name, value, reset=True):
        """Change a .param. It takes effect at the next reset, which is done here
        unless reset is False."""
        lines = self.command(f"alterparam {name} = {value}")
        if reset:
            lines += self.reset()
        return lines

    def reset(self):
        return self.command("reset")

    # VECTORS
    def vector(self, name):
        """A vector of the current plot as a numpy array (complex for ac results)."""
        if self.closed:
            raise SpiceError("the session is closed")
        info = self._lib.dll.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        info = info.contents
        if info.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        pairs = np.ctypeslib.as_array(info.complex, shape=(info.length, 2)).copy()
        return pairs[:, 0] + 1j * pairs[:, 1]

    def value(self, name):
        """The last value of a vector, for example of an op or a let."""
        return self.vector(name)[-1]

    def vectors(self, plot=None):
        plot = plot or self._lib.dll.ngSpice_CurPlot().decode()
        return _strings(self._lib.dll.ngSpice_AllVecs(plot.encode()))

    def figures(self):
        """The 'name = number' lines printed in this session, the last of each name."""
        found = {}
        for line in self.output:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    pass
        return found

    def clear(self):
        """Remove this session's circuits and plots. A bench that loads the circuit again
        and again reads what it needs first: the cell's plots keep every node of every
        transient, and a trim sweep of the cell that kept them grew to 6 GB."""
        if self.closed:
            raise SpiceError("the session is closed")
        for _ in range(self._circuits):
            self._lib.dll.ngSpice_Command(b"remcirc")
        self._circuits = 0
        self._lib.dll.ngSpice_Command(b"destroy all")

    # CLOSE
    def close(self):
        """Remove this session's circuits and plots, so the next session starts clean."""
        if self.closed:
            return
        self.clear()
        self.closed = True

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def op_flags(lines):
    """The lines of an operating point's output that cast doubt on it."""
    return [line for line in lines if any(pattern.search(line) for _, pattern in FLAGS)]


def flag_names(lines):
    """What the flag lines say, in the words of check_state, for example 'voltage beyond vmax'."""
    return [what for what, pattern in FLAGS if any(pattern.search(line) for line in lines)]


def _catching_output(action, lines):
    """Run action with file descriptors 1 and 2 caught as well. Code models write there
    directly: d_cosim under Icarus reports a second start of its simulation only so."""
    sys.stdout.flush()
    sys.stderr.flush()
    with tempfile.TemporaryFile() as sink:
        saved = [os.dup(1), os.dup(2)]
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        try:
            status = action()
        finally:
            _libc.fflush(None)
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
        sink.seek(0)
        lines += sink.read().decode(errors="replace").splitlines()
    return status


def _absolute_include(line, folder):
    match = re.match(r"""^(\s*\.(?:inc\w*|lib)\s+)(['"]?)([^'"\s]+)(['"]?)(.*)$""", line, re.I)
    if not match or Path(match[3]).is_absolute():
        return line
    target = folder / match[3]
    if not target.exists():
        return line
    return f"{match[1]}{match[2]}{target}{match[4]}{match[5]}"
