import ctypes
import ctypes.util
import os
import re
import threading

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice prints these for conditions that void a run
_ERROR_PATTERN = re.compile(
    r"^(stderr )?(error|.*\berror\b:|.*timestep too small|.*singular matrix|.*could not find"
    r"|.*unknown (parameter|device|subckt|model)|.*no such|.*not found|.*fatal|.*aborted)",
    re.IGNORECASE)
_HARMLESS = ("warning", "note:", "reference value", "no compatibility mode", "using spice",
             "trying gmin", "gmin stepping", "source stepping", "supplies reduced")


def library_path():
    for path in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                 "/usr/local/lib/libngspice.so"):
        if path and (not os.path.isabs(path) or os.path.exists(path)):
            return path
    raise SpiceError("libngspice not found; set NGSPICE_LIBRARY")


class NgSpice:
    """One libngspice instance. ngspice keeps global state, so a process holds at most one."""

    _instance = None
    _lock = threading.Lock()

    def __new__(cls):
        with cls._lock:
            if cls._instance is None:
                cls._instance = super().__new__(cls)
                cls._instance._start()
            return cls._instance

    def _start(self):
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self.lines = []
        self.exited = False
        self.library = ctypes.CDLL(library_path(), mode=ctypes.RTLD_GLOBAL)
        lib = self.library
        lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData,
                                     _SendInitData, _BGThreadRunning, ctypes.c_void_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (
            _SendChar(self._on_char), _SendStat(lambda *args: 0),
            _ControlledExit(self._on_exit), _SendData(0), _SendInitData(0),
            _BGThreadRunning(lambda *args: 0))
        lib.ngSpice_Init(*self._callbacks, None)
        self.command("set num_threads=1")
        self.command("set ngbehavior=hs")
        # print gives parameters read back for alter to full precision
        self.command("set numdgt=15")
        self.version = self._read_version()

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _read_version(self):
        self.lines.clear()
        self.command("version -s")
        text = " ".join(self.lines)
        found = re.search(r"ngspice-(\d+\S*)", text)
        return found.group(1) if found else text.strip()

    def command(self, text):
        if self.exited:
            raise SpiceError("ngspice has exited; the worker must be replaced")
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"ngspice refused '{text}': {self.errors() or status}")

    def errors(self):
        found = []
        for line in self.lines:
            body = line.removeprefix("stderr ").strip()
            low = body.lower()
            if any(low.startswith(word) or word in low for word in _HARMLESS):
                continue
            if _ERROR_PATTERN.match(line.strip()):
                found.append(body)
        return found

    def checked(self, text):
        """run a command and fail with ngspice's own message if it printed an error"""
        self.lines.clear()
        self.command(text)
        problems = self.errors()
        if problems:
            raise SpiceError(f"ngspice, on '{text}': " + "; ".join(problems[:5]))
        return list(self.lines)

    def load(self, deck_text):
        self.lines.clear()
        lines = [line.encode() for line in deck_text.splitlines()] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        status = self.library.ngSpice_Circ(array)
        problems = self.errors()
        if status != 0 or problems:
            raise SpiceError("ngspice could not load the deck: " + "; ".join(problems[:5] or [str(status)]))

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        info = info.contents
        if not info.real or info.length <= 0:
            raise SpiceError(f"ngspice vector {name} is empty or complex")
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
