"""ngspice as a shared library: one load of a deck, several runs, and runs that pause and resume."""

import ctypes
import resource
import time

import numpy as np

# messages after which a run's vectors cannot be trusted
FATAL = ("error", "timestep too small", "singular matrix", "iteration limit", "aborted",
         "no such vector", "unknown")


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def fatal_line(line):
    """True for an ngspice message that voids the run (stderr lines only)."""
    if not line.startswith("stderr"):
        return False
    text = line[6:].strip().lower()
    if text.startswith("warning"):
        return False
    return any(word in text for word in FATAL)


class Ngspice:
    """The one ngspice instance of this process; every command runs in the calling thread."""

    def __init__(self, log_path, library="libngspice.so"):
        self.lib = ctypes.CDLL(library)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = False
        self.loaded = False
        # the callbacks must outlive every call into the library
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _BG_RUNNING(lambda *_: 0))
        send_char, send_stat, controlled_exit, bg_running = self._callbacks
        if self.lib.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, bg_running, None):
            raise SpiceError("ngspice shared library did not start")
        self.command("set num_threads=1")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        if fatal_line(line):
            self.errors.append(line[6:].strip())
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.errors.clear()
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if status or self.errors or self.exited:
            raise SpiceError(f"ngspice failed on '{text}': {'; '.join(self.errors) or status}")

    def load(self, deck):
        if self.loaded:
            self.command("remcirc")
        self.command(f"source {deck}")
        self.loaded = True

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"no real vector {name}")
        vector = info.contents
        return np.ctypeslib.as_array(vector.v_realdata, (vector.v_length,)).copy()

    def now(self):
        return float(self.vector("time")[-1])

    def _breakpoints(self, saves, pause):
        # delete all drops the save list too, so it is given again each time
        self.command("delete all")
        self.command(f"save {' '.join(saves)}")
        if pause is not None:
            self.command(f"stop when time > {pause:.6e}")

    def transient(self, step, stop, saves, pause=None):
        """A transient of fixed maximum step saving only saves; with pause, it stops there to be resumed."""
        self._breakpoints(saves, pause)
        self.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        self._reached(pause if pause is not None else stop)

    def resume(self, saves, pause=None, stop=None):
        self._breakpoints(saves, pause)
        self.command("resume")
        self._reached(pause if pause is not None else stop)

    def _reached(self, target):
        if target is not None and self.now() < target * (1 - 1e-6):
            raise SpiceError(f"run ended at {self.now() * 1e9:.2f} ns before {target * 1e9:.2f} ns")


class Clock:
    """Wall and CPU time of this thread, which is where ngspice runs."""

    def __init__(self):
        self.wall = time.time()
        self.cpu = self.thread_cpu()

    @staticmethod
    def thread_cpu():
        usage = resource.getrusage(resource.RUSAGE_THREAD)
        return usage.ru_utime + usage.ru_stime

    def lap(self):
        wall, cpu = time.time() - self.wall, self.thread_cpu() - self.cpu
        self.wall, self.cpu = time.time(), self.thread_cpu()
        return wall, cpu
