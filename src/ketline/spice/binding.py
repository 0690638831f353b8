# libngspice bindings
import ctypes
import ctypes.util
import os
import re
import time

import numpy as np

LIBRARY_ENV = "NGSPICE_LIBRARY_PATH"

# Lines on stderr that ngspice prints in normal operation
_BENIGN = re.compile(
    r"^(Note:|Warning:|Using |doAnalyses: pause requested|Trying |Supplies reduced|"
    r"Reference value|No compatibility mode selected|Circuit:|\s*$)",
    re.IGNORECASE,
)
_FATAL = re.compile(
    r"error|abort|too small|singular|not converge|could not find|unknown|"
    r"no such|cannot|can't|failed|interrupted|fatal",
    re.IGNORECASE,
)
# ngspice drops an element line it cannot parse with no more than a warning
_DROPPED = re.compile(r"is not a valid \w+ instance line, ignored", re.IGNORECASE)


class BindingError(Exception):
    def __init__(self, action, lines):
        self.action = action
        self.lines = list(lines)
        shown = "; ".join(line.strip() for line in self.lines[-6:] if line.strip())
        super().__init__(f"ngspice failed on '{action}': {shown or 'no message'}")

    # Rebuild from the parts, so the error crosses a process pool intact
    def __reduce__(self):
        return type(self), (self.action, self.lines)


class CountExceeded(Exception):
    def __init__(self, action, count, limit):
        self.action = action
        self.count = count
        self.limit = limit
        super().__init__(f"'{action}' passed its bound of {limit} accepted time points and was stopped at {count}")

    def __reduce__(self):
        return type(self), (self.action, self.count, self.limit)


def _with_end(lines):
    lines = [line for line in lines if line.strip()]
    if not lines or lines[-1].strip().lower() != ".end":
        lines.append(".end")
    return lines


def library_path():
    path = os.environ.get(LIBRARY_ENV) or ctypes.util.find_library("ngspice")
    if not path:
        raise BindingError("load libngspice", ["libngspice.so was not found; set NGSPICE_LIBRARY_PATH"])
    return path


class Binding:
    """One libngspice instance; a process can hold only one, so each worker owns its own."""

    name = "abstract"

    def __init__(self):
        self.lines = []
        self.errors = []
        self.points = 0
        self.threads_ended = 0

    # Collect messages
    def _on_text(self, text):
        stream, _, content = text.partition(" ")
        self.lines.append(content)
        if stream == "stderr" and (_DROPPED.search(content) or not _BENIGN.match(content) and _FATAL.search(content)):
            self.errors.append(content)
        elif stream == "stdout" and re.search(r"\berror\b", content, re.IGNORECASE):
            self.errors.append(content)

    def _on_data(self):
        self.points += 1

    # ngspice passes true when its background thread has ended
    def _on_thread(self, ended):
        if ended:
            self.threads_ended += 1

    def _start(self):
        self.lines = []
        self.errors = []

    def _check(self, action):
        if self.errors:
            raise BindingError(action, self.errors + self.lines[-4:])

    # Public interface
    def command(self, text):
        self._start()
        self._raw_command(text)
        self._check(text)
        return list(self.lines)

    def load(self, lines):
        self._start()
        self._raw_load(lines)
        self._check("load circuit")

    def run_counted(self, analysis, limit):
        """Runs an analysis in ngspice's own thread and stops it once it passes `limit` points."""
        self._start()
        self.points = 0
        ended = self.threads_ended
        self._raw_command("bg_" + analysis)
        halted = False
        while self.threads_ended == ended:
            if self.points > limit and not halted:
                self._raw_command("bg_halt")
                halted = True
            time.sleep(0.001)
        if halted or self.points > limit:
            count = self.points
            self.errors = []
            raise CountExceeded(analysis, count, limit)
        self._check(analysis)
        return self.points

    def vector(self, name):
        data = self._raw_vector(name)
        if data is None:
            raise BindingError(f"read vector {name}", [f"no vector {name} in the current plot"])
        return data

    def version(self):
        lines = self.command("version -f")
        for line in lines:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise BindingError("version -f", lines)


class CtypesBinding(Binding):
    """The fallback: libngspice through ctypes, with the same interface as the InSpice binding."""

    name = "ctypes"

    class _VectorInfo(ctypes.Structure):
        _fields_ = [
            ("v_name", ctypes.c_char_p),
            ("v_type", ctypes.c_int),
            ("v_flags", ctypes.c_short),
            ("v_realdata", ctypes.POINTER(ctypes.c_double)),
            ("v_compdata", ctypes.c_void_p),
            ("v_length", ctypes.c_int),
        ]

    def __init__(self, path=None):
        super().__init__()
        self._library = ctypes.CDLL(path or library_path())
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(self._VectorInfo)
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_running.restype = ctypes.c_bool

        # Keep the callbacks alive for the life of the library
        text_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        exit_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        data_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
        init_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
        thread_type = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self._callbacks = [
            text_type(self._send_char),
            text_type(lambda message, ident, user: 0),
            exit_type(self._exit),
            data_type(self._send_data),
            init_type(lambda data, ident, user: 0),
            thread_type(self._thread),
        ]
        status = self._library.ngSpice_Init(*self._callbacks, None)
        if status:
            raise BindingError("ngSpice_Init", [f"returned {status}"])

    def _send_char(self, message, ident, user):
        self._on_text(message.decode("utf-8", "replace"))
        return 0

    def _send_data(self, data, count, ident, user):
        self._on_data()
        return 0

    def _thread(self, ended, ident, user):
        self._on_thread(ended)
        return 0

    def _exit(self, status, unload, quit_exit, ident, user):
        self.errors.append(f"ngspice asked to exit with status {status}")
        return status

    def _raw_command(self, text):
        status = self._library.ngSpice_Command(text.encode("ascii"))
        if status:
            self.errors.append(f"ngSpice_Command returned {status}")

    def _raw_load(self, lines):
        encoded = [line.encode("utf-8") for line in _with_end(lines)]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        status = self._library.ngSpice_Circ(array)
        if status:
            self.errors.append(f"ngSpice_Circ returned {status}")

    def _raw_vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode("ascii"))
        if not info:
            return None
        info = info.contents
        if not info.v_realdata:
            return None
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


class InSpiceBinding(Binding):
    """libngspice through InSpice 1.5's shared-library class."""

    name = "inspice"

    def __init__(self, path=None):
        super().__init__()
        if path or os.environ.get(LIBRARY_ENV):
            os.environ[LIBRARY_ENV] = str(path or os.environ[LIBRARY_ENV])
        from InSpice.Spice.NgSpice import Shared

        owner = self

        class Shared_(Shared.NgSpiceShared):
            def send_char(self, message, ident):
                owner._on_text(message)
                return 0

            # InSpice builds a dictionary of every vector at every point; only the count is needed
            @staticmethod
            def _send_data(data, count, ident, user):
                owner._on_data()
                return 0

            @staticmethod
            def _background_thread_running(ended, ident, user):
                owner._on_thread(ended)
                return 0

        self._shared_module = Shared
        self._shared = Shared_(send_data=True)

    def _raw_command(self, text):
        try:
            self._shared.exec_command(text)
        except self._shared_module.NgSpiceCommandError:
            # The collected messages decide whether the command failed
            pass
        except (ValueError, NameError) as error:
            # InSpice refuses commands over 1023 characters and reports a non-zero return this way
            self.errors.append(str(error))

    def _raw_load(self, lines):
        try:
            self._shared.load_circuit("\n".join(_with_end(lines)) + "\n")
        except self._shared_module.NgSpiceCircuitError:
            pass

    def _raw_vector(self, name):
        ffi = self._shared_module.ffi
        info = self._shared._ngspice_shared.ngGet_Vec_Info(name.encode("ascii"))
        if info == ffi.NULL or info.v_realdata == ffi.NULL:
            return None
        return np.frombuffer(ffi.buffer(info.v_realdata, info.v_length * 8), dtype=np.float64).copy()


BINDINGS = {"inspice": InSpiceBinding, "ctypes": CtypesBinding}


def open_binding(name=None):
    name = name or os.environ.get("KETLINE_BINDING", "inspice")
    if name not in BINDINGS:
        raise ValueError(f"unknown binding '{name}'; choose one of {', '.join(BINDINGS)}")
    if name == "inspice":
        try:
            return InSpiceBinding()
        except ImportError as error:
            raise BindingError("import InSpice", [str(error), "set KETLINE_BINDING=ctypes to use the fallback"])
    return BINDINGS[name]()
