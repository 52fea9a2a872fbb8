# ----------------------------------------------------------------------------
# test_session.py  libngspice session, one process per test
# ----------------------------------------------------------------------------
import json
import math
import os
import pathlib
import subprocess
import sys
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.built

# Each script runs in a process of its own, since libngspice keeps one
# circuit state per process, and prints one JSON line as its last line.
PREAMBLE = """
import json
from seam.spice.session import Session
from seam.spice.ngspice import NgspiceError

def report(**figures):
    print(json.dumps(figures))
"""

RC_DECK = """rc step
Vs s 0 pwl(0 0 1u 0 1.001u 1)
R1 s out 1k
C1 out 0 1n
.end
"""


def run_script(folder, body, threads="1"):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("OMP_NUM_THREADS", None)
    if threads is not None:
        environment["OMP_NUM_THREADS"] = threads
    script = PREAMBLE + textwrap.dedent(body)
    result = subprocess.run([sys.executable, "-c", script], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        pytest.fail(f"session script exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return json.loads(result.stdout.strip().splitlines()[-1])


def raised(folder, body, threads="1"):
    """Message of the NgspiceError that the script's last step raises, or None."""
    wrapped = ("try:\n" + textwrap.indent(textwrap.dedent(body), "    ")
               + "    report(raised=None)\n"
               + "except NgspiceError as error:\n"
               + "    report(raised=str(error))\n")
    return run_script(folder, wrapped, threads)["raised"]


# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("threads", [None, "2", "0"])
def test_session_without_one_thread_fails(tmp_path, threads):
    message = raised(tmp_path, "Session('session.log')\n", threads)
    assert message == "start the process with OMP_NUM_THREADS=1"


def test_second_session_in_a_process_fails(tmp_path):
    message = raised(tmp_path, "Session('first.log')\nSession('second.log')\n")
    assert message == "one libngspice session per process"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def test_unknown_command_fails_naming_it(tmp_path):
    message = raised(tmp_path, "Session('session.log').command('nosuchcommand 1 2')\n")
    assert message is not None and "'nosuchcommand 1 2'" in message


def test_command_that_ngspice_refuses_fails_naming_it(tmp_path):
    message = raised(tmp_path, "Session('session.log').command('tran 1n 10n')\n")
    assert message is not None
    assert message.startswith("ngspice command 'tran 1n 10n' failed")
    assert "there aren't any circuits loaded" in message


def test_missing_deck_fails_naming_it(tmp_path):
    message = raised(tmp_path, "Session('session.log').command('source absent.sp')\n")
    assert message is not None and "'source absent.sp'" in message


def test_missing_vector_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    message = raised(tmp_path, """
        session = Session('session.log')
        session.command('source rc.sp')
        session.command('op')
        session.vector('v(out)')
        session.vector('v(nothing)')
    """)
    assert message is not None and message.startswith("no vector v(nothing) in plot")


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------
def test_rc_time_constant_from_the_vectors(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    figures = run_script(tmp_path, """
        import numpy
        from seam.spice import measure

        session = Session('session.log')
        session.command('source rc.sp')
        session.command('tran 10n 8u 0 10n')
        time = session.vector('time')
        out = session.vector('v(out)')
        step = measure.crossing(time, session.vector('v(s)'), 0.5, 'rise', 0, 8e-6)
        settled = measure.crossing(time, out, 1 - numpy.exp(-1), 'rise', 0, 8e-6)
        report(points=len(time), plot=session.plot(), tau=settled - step,
               final=float(out[-1]))
    """)
    assert figures["plot"].startswith("tran")
    assert figures["points"] > 100
    assert figures["tau"] == pytest.approx(1e-6, rel=0.01)
    assert figures["final"] == pytest.approx(1 - math.exp(-7.0), rel=1e-3)


# ----------------------------------------------------------------------------
# Bounded time steps
# ----------------------------------------------------------------------------
def test_steps_inside_a_span_are_bounded_and_free_outside(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    figures = run_script(tmp_path, """
        import numpy

        session = Session('session.log')
        session.command('source rc.sp')
        session.bound_steps([(1e-6, 3e-6, 20e-9)])
        session.tran(10e-9, 40e-6, 4e-6)
        time = session.vector('time')
        steps = numpy.diff(time)
        inside = steps[(time[:-1] >= 1e-6) & (time[1:] <= 3e-6)]
        after = steps[time[:-1] >= 10e-6]
        report(inside=float(inside.max()), inside_count=len(inside), after=float(after.max()),
               last=float(time[-1]))
    """)
    assert figures["inside"] <= 20e-9 * (1 + 1e-9)
    assert figures["inside_count"] >= 100
    assert figures["after"] > 1e-6
    assert figures["last"] == pytest.approx(40e-6, rel=1e-9)


def test_bounded_runs_reach_every_final_time(tmp_path):
    # A run under the step callback once stopped with 'timestep too small'
    # at its final time, where libngspice's own clamp left a step of 1e-20 s.
    (tmp_path / "rc.sp").write_text(RC_DECK)
    figures = run_script(tmp_path, """
        session = Session('session.log')
        session.command('source rc.sp')
        finals = []
        for k in range(40):
            stop = 5e-6 + k * 0.123456789e-6
            session.command('destroy all')
            session.bound_steps([(1e-6, stop, stop / 397)])
            session.tran(stop / 1000, stop, stop / 10)
            finals.append(float(session.vector('time')[-1]) / stop)
        report(finals=finals)
    """)
    assert all(final == pytest.approx(1.0, rel=1e-9) for final in figures["finals"])


def test_span_a_rounding_error_before_a_source_corner(tmp_path):
    # A span computed from the same figures as a source's corner once started
    # 3e-12 s before the breakpoint that ngspice lands on, and landing on the
    # span's start left a step too small to converge.
    (tmp_path / "rc.sp").write_text(RC_DECK)
    figures = run_script(tmp_path, """
        session = Session('session.log')
        session.command('source rc.sp')
        ends = []
        for offset in (-3e-15, -3e-12, 0.0, 3e-12):
            session.command('destroy all')
            session.bound_steps([(1e-6 + offset, 3e-6, 20e-9)])
            session.tran(10e-9, 8e-6, 1e-6)
            ends.append(float(session.vector('time')[-1]))
        report(ends=ends)
    """)
    assert figures["ends"] == pytest.approx([8e-6] * 4, rel=1e-9)


def test_step_callback_bounds_the_proposed_step(tmp_path):
    # The callback is called with ngspice's time and proposed step; location
    # 1 is the end of a step, where the next one is proposed.
    figures = run_script(tmp_path, """
        session = Session('session.log')
        session.bound_steps([(1.0, 2.0, 1e-3), (3.0, 4.0, 1e-2)],
                            corners=[1.5 + 1e-13, 1.75, 3.0])

        def proposed(now, step, location=1):
            delta = [step]
            session.on_sync(now, delta, 0.0, 0, 0, location, None)
            return delta[0]

        report(inside=proposed(1.2, 0.1), outside=proposed(2.5, 0.1),
               crossing=proposed(2.9, 0.5), at_start=proposed(3.0, 0.5),
               short_of_corner=proposed(1.5 - 1e-3, 0.1),
               past_corner=proposed(1.5 - 0.5e-3, 0.1),
               on_corner=proposed(1.75 - 1e-3, 0.1),
               breakpoint_landing=proposed(1.2, 0.1, location=0))
    """)
    assert figures["inside"] == 1e-3
    assert figures["outside"] == 0.1
    assert figures["crossing"] == pytest.approx(0.1 + 1e-2, rel=1e-12)
    assert figures["at_start"] == 1e-2
    assert figures["short_of_corner"] == pytest.approx((1e-3 + 1e-13) / 2, rel=1e-9)
    assert figures["past_corner"] == 1e-3
    assert figures["on_corner"] == pytest.approx(0.5e-3, rel=1e-9)
    assert figures["breakpoint_landing"] == 0.1


@pytest.mark.parametrize("spans, message", [
    ("[(2e-6, 1e-6, 1e-9)]",          "does not run forward"),
    ("[(1e-6, 1e-6, 1e-9)]",          "does not run forward"),
    ("[(1e-6, 2e-6)]",                "is not (start, end, largest)"),
    ("[(0.0, float('nan'), 1e-9)]",   "does not run forward"),
    ("[(0.0, 1e-6, 0.0)]",            "has no positive largest step"),
    ("[(0.0, 1e-6, -1e-9)]",          "has no positive largest step"),
    ("[(0.0, 1e-6, '1n')]",           "is not (start, end, largest)"),
    ("[], corners=[float('inf')]",    "are not times"),
    ("[], corners=['1u']",            "are not times"),
])
def test_garbled_step_spans_fail(tmp_path, spans, message):
    found = raised(tmp_path, f"Session('session.log').bound_steps({spans})\n")
    assert found is not None and message in found


def test_overlapping_spans_take_the_least_step(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    figures = run_script(tmp_path, """
        import numpy

        session = Session('session.log')
        session.command('source rc.sp')
        session.bound_steps([(1e-6, 4e-6, 40e-9), (2e-6, 3e-6, 10e-9)])
        session.tran(10e-9, 8e-6, 1e-6)
        time = session.vector('time')
        steps = numpy.diff(time)
        wide = steps[(time[:-1] >= 1.2e-6) & (time[1:] <= 2e-6)]
        narrow = steps[(time[:-1] >= 2e-6) & (time[1:] <= 3e-6)]
        report(wide=float(wide.max()), narrow=float(narrow.max()))
    """)
    assert 20e-9 < figures["wide"] <= 40e-9 * (1 + 1e-9)
    assert figures["narrow"] <= 10e-9 * (1 + 1e-9)
