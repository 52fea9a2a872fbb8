# ----------------------------------------------------------------------------
# test_packages.py  seam's stage subpackages and their imports
# ----------------------------------------------------------------------------
import pathlib

import pytest

from tests.import_graph import GraphError, cycles, graph

ROOT     = pathlib.Path(__file__).resolve().parents[1]
PACKAGES = ROOT / "tests" / "cases" / "packages"
STAGES   = ("layout", "spice", "characterise", "views", "blocks")


# ----------------------------------------------------------------------------
# The library's package
# ----------------------------------------------------------------------------
def test_one_subpackage_per_stage():
    folders = sorted(path.name for path in (ROOT / "seam").iterdir()
                     if path.is_dir() and path.name != "__pycache__")
    assert folders == sorted(STAGES)
    for stage in STAGES:
        assert (ROOT / "seam" / stage / "__init__.py").is_file()


def test_every_module_lies_in_a_stage_or_is_the_settings_reader():
    loose = sorted(path.name for path in (ROOT / "seam").glob("*.py"))
    assert loose == ["__init__.py", "settings.py"]


def test_no_module_imports_another_that_imports_it_back():
    edges = graph(ROOT, "seam")
    assert "seam.characterise.run" in edges
    assert cycles(edges) == []


def test_every_stage_that_reads_settings_takes_them_from_one_module():
    edges = graph(ROOT, "seam")
    readers = {name for name, targets in edges.items() if "seam.settings" in targets}
    assert {"seam.characterise.run", "seam.views.liberty"} <= readers


# ----------------------------------------------------------------------------
# The graph on cases
# ----------------------------------------------------------------------------
def test_chain_has_no_cycle():
    edges = graph(PACKAGES / "chain", "top")
    assert edges == {"top.high": {"top.inner.low"},
                     "top.inner.low": {"top.settings"},
                     "top.settings": set()}
    assert cycles(edges) == []


def test_two_modules_that_import_each_other():
    assert cycles(graph(PACKAGES / "pair", "top")) == [["top.left", "top.right"]]


def test_ring_of_three_is_found_once():
    assert cycles(graph(PACKAGES / "ring", "top")) == [["top.first", "top.second", "top.third"]]


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}},             [["a", "b"]]),
    ({"b": {"a"}, "a": {"b"}},             [["a", "b"]]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"c": {"b"}, "b": {"a"}, "a": set()}, []),
])
def test_cycles_whatever_the_order_of_the_modules(edges, expected):
    assert cycles(edges) == expected


def test_garbled_module_fails_naming_its_file():
    with pytest.raises(GraphError, match=r"broken\.py: line \d+"):
        graph(PACKAGES / "garbled", "top")


def test_missing_package_fails():
    with pytest.raises(GraphError, match="is not a package"):
        graph(PACKAGES / "absent", "top")


def test_import_of_a_module_that_is_not_there_fails(tmp_path):
    (tmp_path / "top").mkdir()
    (tmp_path / "top" / "__init__.py").write_text("")
    (tmp_path / "top" / "user.py").write_text("from top.gone import NAME\n")
    with pytest.raises(GraphError, match="top.gone is not a module of top"):
        graph(tmp_path, "top")
