# ----------------------------------------------------------------------------
# session.py  one libngspice session driven through ctypes
# ----------------------------------------------------------------------------
import ctypes
import ctypes.util
import math
import os
import re
from pathlib import Path

import numpy

from seam.spice.ngspice import NgspiceError


# ----------------------------------------------------------------------------
# Shared library interface
# ----------------------------------------------------------------------------
class VectorInfo(ctypes.Structure):
    _fields_ = [("name",    ctypes.c_char_p),
                ("type",    ctypes.c_int),
                ("flags",   ctypes.c_short),
                ("real",    ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p),
                ("length",  ctypes.c_int)]


SEND_CHAR    = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STATUS  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT         = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                ctypes.c_int, ctypes.c_void_p)
SEND_DATA    = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                                ctypes.c_void_p)
SEND_INIT    = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SYNC         = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double),
                                ctypes.c_double, ctypes.c_int, ctypes.c_int, ctypes.c_int,
                                ctypes.c_void_p)

# Lines of ngspice's own output that void a command. Warnings about model
# bins and the like pass, and are kept in the log.
FAILURE = re.compile(r"\berror\b|timestep too small|singular matrix|could not find|"
                     r"unknown (parameter|subckt|model)|no such (vector|command)|"
                     r"is not available|fatal",
                     re.IGNORECASE)


def library_path():
    """The libngspice shared library, from NGSPICE_LIBRARY or the linker's search."""
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        if not Path(named).is_file():
            raise NgspiceError(f"NGSPICE_LIBRARY {named} not found")
        return named
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    for folder in ("/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib"):
        candidate = Path(folder) / "libngspice.so.0"
        if candidate.is_file():
            return str(candidate)
    raise NgspiceError("libngspice not found; set NGSPICE_LIBRARY")


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
class Session:
    """One ngspice instance per process: libngspice keeps global state."""

    opened = False

    def __init__(self, log_path):
        if Session.opened:
            raise NgspiceError("one libngspice session per process")

        # libgomp reads its thread count when the process starts, so setting it
        # here would be too late; BSIM4's loops would take every core.
        if os.environ.get("OMP_NUM_THREADS") != "1":
            raise NgspiceError("start the process with OMP_NUM_THREADS=1")

        self.log = open(log_path, "w", buffering=1)
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL(library_path())
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        # Callbacks stay referenced for the life of the session.
        self.callbacks = (SEND_CHAR(self.on_output), SEND_STATUS(self.on_status),
                          EXIT(self.on_exit), SEND_DATA(self.on_data),
                          SEND_INIT(self.on_init), BACKGROUND(self.on_background))
        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STATUS, EXIT, SEND_DATA,
                                              SEND_INIT, BACKGROUND, ctypes.c_void_p]
        status = self.library.ngSpice_Init(*self.callbacks, None)
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")
        Session.opened = True

        self.spans = []
        self.corners = []
        self.final = None
        self.sync = None

        # ngspice runs BSIM4 on two OpenMP threads unless told otherwise, and
        # two spinning threads per session stall both corners on two cores.
        self.command("set num_threads = 1")

        # The kit's spinit for combined asks for HSPICE compatibility, and
        # signoff runs with it. It moves a size on a shared bin edge into the
        # upper bin: while the nfets sat at 0.18 um, the ss fall delays came
        # out 8% to 17% longer than signoff's without it.
        self.command("set ngbehavior = hsa")
        self.command("set ng_nomodcheck")

    # ------------------------------------------------------------------------
    # Callbacks
    # ------------------------------------------------------------------------
    def on_output(self, text, identifier, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def on_status(self, text, identifier, user):
        return 0

    def on_exit(self, status, unload, quit_request, identifier, user):
        self.exited = status
        return 0

    def on_data(self, values, count, identifier, user):
        return 0

    def on_init(self, values, identifier, user):
        return 0

    def on_background(self, running, identifier, user):
        return 0

    def on_sync(self, now, delta, old_delta, redo, identifier, location, user):
        # The next step is bounded where ngspice proposes it, at the end of a
        # step (location 1). A step that would cross the start of a span ends
        # at most one of its bounded steps past it.
        if location == 1:
            for start, end, largest in self.spans:
                if start <= now < end:
                    delta[0] = min(delta[0], largest)
                elif now < start < now + delta[0]:
                    delta[0] = min(delta[0], start - now + largest)

            # A bounded step that ends on or just short of a source's corner
            # can leave ngspice a step of 1e-14 s to land on its own copy of
            # the corner, which once could not converge. The last two steps
            # before the corner share the span instead.
            for corner in self.corners:
                if corner > now:
                    if delta[0] * (1 - 1e-6) <= corner - now < 1.5 * delta[0]:
                        delta[0] = (corner - now) / 2
                    break

        # libngspice moves a step that passes the final time by a rounding
        # error to end 1.1 least steps short of it, and the run then stops
        # with 'timestep too small'; ngspice's last breakpoint can also lie
        # some 1e-12 of the run short of its final time. The last step is
        # therefore aimed two units of the last place short of the final time,
        # which ngspice's own end test takes as reached.
        if location == 0 and self.final is not None and now + delta[0] >= self.final * (1 - 1e-9):
            aim = math.nextafter(math.nextafter(self.final, 0.0), 0.0)
            if aim > now:
                delta[0] = aim - now
        return 0

    # ------------------------------------------------------------------------
    # Time step
    # ------------------------------------------------------------------------
    def bound_steps(self, spans, corners=()):
        """Largest time step of the next runs inside each (start, end, largest) span.

        Where spans overlap, the least of their steps holds. A step that
        would cross the start of a span ends at most one of its steps past
        it, and no bounded step ends just short of one of the sources'
        corners. Outside the spans ngspice chooses the step up to the run's
        own largest step, and an empty list leaves every step to ngspice.
        """
        checked = []
        for span in spans:
            try:
                start, end, largest = (float(value) for value in span)
            except (TypeError, ValueError):
                raise NgspiceError(f"time step span {span!r} is not (start, end, largest)") from None
            if not (math.isfinite(start) and math.isfinite(end) and start < end):
                raise NgspiceError(f"time step span {span!r} does not run forward")
            if not (math.isfinite(largest) and largest > 0):
                raise NgspiceError(f"time step span {span!r} has no positive largest step")
            checked.append((start, end, largest))
        try:
            times = sorted(float(corner) for corner in corners)
        except (TypeError, ValueError):
            raise NgspiceError(f"source corners {corners!r} are not times") from None
        if not all(math.isfinite(corner) for corner in times):
            raise NgspiceError(f"source corners {corners!r} are not times")
        self.spans = sorted(checked)
        self.corners = times

        # The step callback is registered with the first spans, so that a
        # session that never bounds a step runs as plain libngspice does.
        if checked and self.sync is None:
            self.sync = SYNC(self.on_sync)
            self.library.ngSpice_Init_Sync.argtypes = [ctypes.c_void_p, ctypes.c_void_p, SYNC,
                                                       ctypes.c_void_p, ctypes.c_void_p]
            status = self.library.ngSpice_Init_Sync(None, None, self.sync, None, None)
            if status != 0:
                raise NgspiceError(f"ngSpice_Init_Sync returned {status}")

    def tran(self, step, stop, largest):
        """One transient from zero to stop."""
        # ngspice takes the final time as printed here, not the float.
        text = f"tran {step:.9g} {stop:.9g} 0 {largest:.9g}"
        self.final = float(f"{stop:.9g}")
        return self.command(text)

    # ------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------
    def command(self, text):
        """Run one command; any error line it prints raises NgspiceError."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        failures = [line for line in printed if FAILURE.search(line)]
        if status != 0 or failures or self.exited is not None:
            detail = "; ".join(failures[:4]) or f"status {status}, exit {self.exited}"
            raise NgspiceError(f"ngspice command '{text}' failed: {detail}")
        return printed

    def vector(self, name):
        """A copy of one real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise NgspiceError(f"no vector {name} in plot {self.plot()}")
        length = info.contents.length
        return numpy.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def close(self):
        self.log.close()
