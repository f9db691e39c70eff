import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tables"


def test_lookup_and_cite(monkeypatch):
    monkeypatch.setattr(tables, "OUTPUT", CASES)
    assert tables.lookup("ron_nfet", corner="ss_cold", w_um=0.84, vs=0.3) == pytest.approx(1621.26)
    assert tables.cite("ron_nfet", corner="ss_cold", w_um=0.84, vs=0.3) == "ron_nfet ss_cold W0.84 Vs0.3: 1.62k"


def test_lookup_misses(monkeypatch):
    monkeypatch.setattr(tables, "OUTPUT", CASES)
    with pytest.raises(tables.TableError):
        tables.lookup("ron_nfet", corner="nokit", w_um=0.84, vs=0.3)
    with pytest.raises(tables.TableError):
        tables.lookup("ron_nfet", corner="ss_cold", w_um=0.84)
    with pytest.raises(tables.TableError):
        tables.lookup("gmid_nfet", l_um=0.15, vgs=0.4)


def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.TableError, match="PDK_ROOT"):
        tables.kit_library()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(tables.TableError, match="no model library"):
        tables.kit_library()


def test_failed_run(monkeypatch, tmp_path):
    monkeypatch.setattr(tables, "OUTPUT", tmp_path)
    with pytest.raises(tables.TableError, match="failed"):
        tables.run("broken", "* broken deck\nX1 a b nokit_device\n.control\nop\nwrite result.raw\nquit\n.endc\n.end\n")
