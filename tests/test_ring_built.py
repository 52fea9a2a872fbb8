# ----------------------------------------------------------------------------
# test_ring_built.py  ring figures by a second deck, wiring as extracted
# ----------------------------------------------------------------------------
import json
import pathlib
import re

import pytest

from devices import ring, study
from seam.spice import ngspice

ROOT    = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "devices" / "results.json"

pytestmark = pytest.mark.built

# The second deck reads the period between falling edges of another node and
# the energy from the supply's mean current, over three periods.
SECOND_MEASURE = """
let half = corner_supply/2
meas tran first when v(n3)=$&half fall=2
meas tran last when v(n3)=$&half fall=5
meas tran current avg i(vsupply) from=$&first to=$&last
let period = (last - first)/3
let energy = -corner_supply*current*period
echo ring measured
print period energy
.endc
"""


@pytest.fixture(scope="module")
def results():
    return json.loads(RESULTS.read_text())


@pytest.mark.parametrize("corner", ["tt_027C_0v50", "ss_n40C_0v45"])
def test_chosen_ring_by_a_second_deck(results, corner, tmp_path):
    """The chosen inverter's ring on the whole library, with another measure and a finer step."""
    choice = results["choice"]
    inverter = ring.Inverter(choice["nfet_01v8_lvt"]["l_nm"], choice["nfet_01v8_lvt"]["w_nm"],
                             choice["pfet_01v8"]["l_nm"], choice["pfet_01v8"]["w_nm"], choice["pfet_01v8"]["fingers"])
    session = study.LIBRARY_SESSIONS[corner]
    model_set, section, _ = study.SESSIONS[session]
    values = study.read_corners()[corner]
    text = ring.render(ring.BENCH.read_text(), inverter, f".lib {study.models_path(model_set)} {section}",
                       values["temp"], values["vdd"], 1.5 * ring.RUN_LENGTH[corner], 3000)
    measure = text.index("let half")
    text = text[:measure] + SECOND_MEASURE.lstrip() + text[text.index(".endc") + len(".endc\n"):]
    (tmp_path / "ring.sp").write_text(text)
    stdout, stderr = ngspice.run_batch(tmp_path, "ring.sp")

    second = ring.stage_figures(*ring.parse(stdout + stderr))
    first = results["ring"][inverter.label]["corners"][corner]
    assert second["stage_delay_s"] == pytest.approx(first["stage_delay_s"], rel=0.01, abs=0)
    assert second["energy_j"] == pytest.approx(first["energy_j"], rel=0.02, abs=0)


def test_ring_wiring_is_that_of_the_drawn_inverter():
    """Every wiring capacitor of the bench's stage equals the extracted seam_inv_1."""
    extracted = {}
    for line in (ROOT / "build" / "extracted" / "seam_inv_1.spice").read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"C\w+", fields[0]) and ({"A", "Y"} & set(fields[1:3])):
            extracted[tuple(sorted(fields[1:3]))] = extracted.get(tuple(sorted(fields[1:3])), 0.0) + float(fields[3])
    assert ring.wiring(ring.BENCH.read_text()) == pytest.approx(extracted, rel=1e-6, abs=0)
