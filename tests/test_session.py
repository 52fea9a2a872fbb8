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
