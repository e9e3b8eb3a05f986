# Shared ngspice session

import ctypes
import os

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"
FAILURE_MARKERS = ("timestep too small", "singular matrix", "doanalyses: iteration limit",
                   "simulation(s) aborted", "no such command")

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgspiceError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_libraries = {}
_exited = set()
_current = {}


def _library(path):
    if path not in _libraries:
        library = ctypes.CDLL(path)
        library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                         ctypes.c_void_p, THREAD_RUNNING, ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        _libraries[path] = library
    return _libraries[path]


class Session:
    """One ngspice instance in this process, so a mismatch draw holds across commands.

    The library holds a single simulator per process, so only the newest session is live.
    """

    def __init__(self, library=None):
        path = library or os.environ.get("NGSPICE_LIBRARY") or DEFAULT_LIBRARY
        if path in _exited:
            raise NgspiceError(f"{path} already exited in this process and cannot be reused")
        self.path = path
        self.library = _library(path)
        self.log = []
        self.exit_status = None

        # Keep the callbacks referenced while the library can call them
        self._callbacks = (SEND_CHAR(self._on_print), SEND_STAT(self._on_status),
                           CONTROLLED_EXIT(self._on_exit), THREAD_RUNNING(self._on_thread))
        printer, status, exit_handler, thread = self._callbacks
        if self.library.ngSpice_Init(printer, status, exit_handler, None, None, thread, None) != 0:
            raise NgspiceError(f"ngSpice_Init failed for {path}")
        _current[path] = self
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        self.log.append(text.decode("latin-1", "replace"))
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_requested, ident, user):
        self.exit_status = status
        _exited.add(self.path)
        return 0

    def _on_thread(self, running, ident, user):
        return 0

    def load(self, lines):
        """Load a netlist given as lines, title line first and .end last."""
        lines = [str(line).encode() for line in lines]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self._call(lambda: self.library.ngSpice_Circ(array), "circuit load")

    def command(self, text):
        # Refuse background runs because they return before any error is printed
        if text.lstrip().lower().startswith("bg_"):
            raise NgspiceError(f"background command '{text}' is not supported")
        self._call(lambda: self.library.ngSpice_Command(text.encode()), text)

    def vector(self, name):
        """Return a real vector as a float, or as an array when it has several points."""
        self._check_alive()
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise NgspiceError(f"no vector '{name}'")
        if not info.contents.real:
            raise NgspiceError(f"vector '{name}' is not real")
        values = np.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise NgspiceError(f"vector '{name}' holds NaN or inf")
        return float(values[0]) if len(values) == 1 else values

    def _check_alive(self):
        if _current.get(self.path) is not self:
            raise NgspiceError("a newer session has taken over the ngspice library")
        if self.exit_status is not None:
            raise NgspiceError(f"ngspice asked to exit with status {self.exit_status}")

    def _call(self, function, what):
        self._check_alive()
        first = len(self.log)
        status = function()
        self._check_alive()
        errors = list(dict.fromkeys(line for line in self.log[first:] if _is_error(line)))
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(errors[:6]))
        if status != 0:
            raise NgspiceError(f"{what}: ngspice returned {status}")


def _is_error(line):
    lowered = line.lower()
    stream, _, message = lowered.partition(" ")
    if stream == "stderr" and (message.startswith("error") or "error:" in message):
        return True
    return any(marker in lowered for marker in FAILURE_MARKERS)
