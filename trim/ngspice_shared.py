"""ngspice shared-library session."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that void a result, whatever ngspice returns
FATAL = re.compile(r"^(stderr )?(error|fatal)|singular matrix|timestep too small|no convergence|"
                   r"could not find a valid modelname|unknown subckt|simulation interrupted|"
                   r"simulation\(s\) aborted|cannot create a new element", re.I)

# Analyses whose vectors are read: each starts from "destroy all", so that no old vector can be read in its place
ANALYSES = {"op", "ac", "dc", "tran", "noise", "tf", "pz", "sens"}

# Generator vectors that ngspice's .noise writes beside each device's own total
GENERATOR = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")


def _library_path():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                      "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if candidate and (os.path.exists(candidate) or not candidate.startswith("/")):
            return candidate
    raise SimulationError("libngspice was not found; set NGSPICE_LIBRARY")


class Session:
    """One loaded ngspice, driven by commands, with its output kept as a log."""

    def __init__(self, log_path=None):
        self.lines = []
        self.exited = False
        self.quiet = False
        self.log = open(log_path, "a") if log_path else None
        self.lib = ctypes.CDLL(_library_path())
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *a: 0), _EXIT(self._on_exit),
                           _DATA(lambda *a: 0), _INIT(lambda *a: 0), _RUNNING(lambda *a: 0))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              self._callbacks[3], self._callbacks[4], self._callbacks[5], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.command("set num_threads=1")

    def _on_print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        if self.quiet and not FATAL.search(line.strip()):
            return 0
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.lines.append(f"stderr ngspice exited with status {status}")
        return 0

    def command(self, text, quiet=False):
        """Run one command and raise on any line that voids its result; quiet keeps only those lines.

        An analysis first destroys every plot, so that a vector that it fails to write cannot be read from an
        earlier one."""
        words = text.split()
        if words and words[0].lower() in ANALYSES:
            self._run("destroy all", False)
        return self._run(text, quiet)

    def _run(self, text, quiet):
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        self.quiet = quiet
        try:
            status = self.lib.ngSpice_Command(text.encode())
        finally:
            self.quiet = False
        new = self.lines[start:]
        bad = [line for line in new if FATAL.search(line.strip())]
        if status != 0 or self.exited or bad:
            raise SimulationError(f"ngspice failed on '{text}': {bad[:3] or status}")
        return new

    def load(self, netlist_text):
        """Load a netlist through the circuit interface, line by line."""
        lines = [line for line in netlist_text.splitlines()] + [".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        status = self.lib.ngSpice_Circ(array)
        bad = [line for line in self.lines[start:] if FATAL.search(line.strip())]
        if status != 0 or self.exited or bad:
            raise SimulationError(f"ngspice could not load the circuit: {bad[:3] or status}")

    def vector(self, name):
        """Return a vector of the current plot as a numpy array, complex where it is."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name} in plot {self.plot()}")
        vec = info.contents
        if vec.complex:
            values = np.ctypeslib.as_array(ctypes.cast(vec.complex, ctypes.POINTER(ctypes.c_double)),
                                           shape=(vec.length * 2,))
            return values[0::2] + 1j * values[1::2]
        return np.ctypeslib.as_array(vec.real, shape=(vec.length,)).copy()

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def names(self, plot=None):
        """Names of every vector in a plot (the current one by default)."""
        pointer = self.lib.ngSpice_AllVecs((plot or self.plot()).encode())
        found = []
        index = 0
        while pointer and pointer[index]:
            found.append(pointer[index].decode())
            index += 1
        return found
