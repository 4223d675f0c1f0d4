# ----------------------------------------------------------------------------
# ngspice.py   Shared-library ngspice session through ctypes
# ----------------------------------------------------------------------------
import ctypes
import ctypes.util

import numpy as np

FALLBACK_LIBRARY = "/usr/local/lib/libngspice.so.0"
FAILURE_MARKERS  = ("simulation interrupted", "no such vector", "not available",
                    "doanalyses", "timestep too small", "simulation(s) aborted")
ERROR_CONTEXT    = 20


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imaginary", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p),
                ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                                   ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


# ----------------------------------------------------------------------------
# Library, loaded once per process
# ----------------------------------------------------------------------------
class _Library:
    def __init__(self):
        self.dll = ctypes.CDLL(ctypes.util.find_library("ngspice") or FALLBACK_LIBRARY)
        self._declare()
        self.log = []
        self.recent = []
        self.exit_status = None

        # ngspice calls back into these, so they must outlive the library
        self.callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status),
                          CONTROLLED_EXIT(self._exit))
        self.dll.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _declare(self):
        dll = self.dll
        dll.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
                                     ctypes.c_void_p, ctypes.c_void_p,
                                     ctypes.c_void_p, ctypes.c_void_p]
        dll.ngSpice_Init.restype = ctypes.c_int
        dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        dll.ngSpice_Command.restype = ctypes.c_int
        dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        dll.ngSpice_Circ.restype = ctypes.c_int
        dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        dll.ngSpice_CurPlot.restype = ctypes.c_char_p
        dll.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        dll.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

    def _print(self, text, identity, user):
        line = text.decode(errors="replace")
        self.log.append(line)
        self.recent.append(line)
        return 0

    def _status(self, text, identity, user):
        return 0

    def _exit(self, status, unload, on_quit, identity, user):
        self.exit_status = status
        return 0

    def call(self, action, what):
        if self.exit_status is not None:
            raise SpiceError(f"ngspice has exited (status {self.exit_status})")
        self.recent = []
        failed = action()
        trouble = [line for line in self.recent if _is_failure(line)]
        if failed or trouble or self.exit_status is not None:
            detail = "\n".join(self.recent[-ERROR_CONTEXT:])
            raise SpiceError(f"ngspice failed on {what}:\n{detail}")


def _is_failure(line):
    stream, _, message = line.partition(" ")
    if stream == "stderr" and ("Error" in message or "error:" in message):
        return True
    return any(marker in message.lower() for marker in FAILURE_MARKERS)


_library = None


def _shared_library():
    global _library
    if _library is None:
        _library = _Library()
    return _library


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
class Session:
    def __init__(self):
        self.library = _shared_library()
        self.start = len(self.library.log)
        self.command("set num_threads=1")

    @property
    def output(self):
        return "\n".join(self.library.log[self.start:])

    def command(self, text):
        self.library.call(lambda: self.library.dll.ngSpice_Command(text.encode()), text)

    def load(self, lines):
        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        self.library.call(lambda: self.library.dll.ngSpice_Circ(array), "circuit load")

    def plot(self):
        return self.library.dll.ngSpice_CurPlot().decode()

    def names(self):
        listing = self.library.dll.ngSpice_AllVecs(self.plot().encode())
        names = []
        while listing and listing[len(names)]:
            names.append(listing[len(names)].decode())
        return names

    def vector(self, name):
        info = self.library.dll.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SpiceError(f"no vector {name} in plot {self.plot()}")
        info = info.contents
        if info.complex:
            pairs = np.ctypeslib.as_array(
                ctypes.cast(info.complex, ctypes.POINTER(ctypes.c_double)),
                shape=(info.length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()

    def clear(self):
        self.command("destroy all")
        self.command("remcirc")
