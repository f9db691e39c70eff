import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ladder_solve  # noqa: E402
import tables  # noqa: E402

LADDER = ROOT / "spice" / "denlog_ladder.sp"
FOOTER = ROOT / "spice" / "denlog_footer.sp"
TRACK = ROOT / "spice" / "denlog_track.sp"
PROBE_LENGTHS = [1.56, 10.0, 57.235]


def ladder_instances():
    instances = {}
    text = LADDER.read_text()
    for line in text.splitlines():
        if "sky130_fd_pr__res_high_po" not in line:
            continue
        match = re.fullmatch(r"(\w+) (\w+) (\w+) (\w+) sky130_fd_pr__res_high_po_0p69 l=([\d.]+)", line.strip())
        assert match, f"unparsed ladder line: {line}"
        name, upper, lower, body, l = match.groups()
        instances[name] = (upper, lower, body, float(l))
    return instances


# NETLIST AGAINST SOLVER

def test_port_order():
    text = LADDER.read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    ports = " ".join(["VREF", "BOT"] + [f"T{k}" for k in range(1, 32)] + ["VSS"])
    assert header.split(None, 2)[2].split() == ports.split()


def test_netlist_matches_solver():
    instances = ladder_instances()
    lengths = ladder_solve.solve()
    assert set(instances) == set(lengths)
    for name, upper, lower in ladder_solve.segments():
        drawn_upper, drawn_lower, body, l = instances[name]
        assert (drawn_upper, drawn_lower, body) == (ladder_solve.node_name(upper),
                                                    ladder_solve.node_name(lower), "VSS"), name
        assert l == pytest.approx(lengths[name], abs=1e-9), name


def test_solver_residual():
    error = ladder_solve.errors_mv(ladder_solve.solve(), "tt")
    assert len(error) == 31
    assert np.max(np.abs(error)) < 0.1


def test_width_matches_device_name():
    # the _0p69 subcircuit fixes w, so the solver must use the same width
    assert ladder_solve.WIDTH == 0.69


def test_lengths_on_grid():
    for name, l in ladder_solve.solve().items():
        assert abs(l / ladder_solve.GRID - round(l / ladder_solve.GRID)) < 1e-6, name


# NGSPICE AT TT

@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    library = tables.kit_library()
    folder = tmp_path_factory.mktemp("ladder_op")
    ports = " ".join(["vref", "bot"] + [f"t{k}" for k in range(1, 32)] + ["0"])
    probes = []
    for index, l in enumerate(PROBE_LENGTHS):
        probes += [f"VR{index} r{index} 0 1",
                   f"XR{index} r{index} 0 0 sky130_fd_pr__res_high_po_0p69 l={l}"]
    deck = "\n".join([
        "* denlog ladder on its footer at tt",
        f".lib {library} tt",
        ".temp 27",
        f".include {LADDER}",
        f".include {FOOTER}",
        f".include {TRACK}",
        "VREF vref 0 0.4",
        "VFOOT foot 0 1.8",
        "VTRACK track 0 0",
        "xswitch vref top top top t1 t1 t1 track 0 ready foot 0 denlog_track",
        f"xladder {ports.replace('vref', 'top', 1)} denlog_ladder",
        "xfooter bot foot 0 denlog_footer",
        "VBOT fbot 0 1m",
        "xalone fbot foot 0 denlog_footer",
        "VSWITCH svref 0 0.4",
        "ISWITCH stop 0 10u",
        "xalone_switch svref stop stop stop st1 st1 st1 track 0 sready foot 0 denlog_track",
        *probes,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write result.raw",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    return tables.run("ladder_op", deck, folder)


def value(plot, name):
    for key in (f"v({name})", name, f"i({name})", f"{name}#branch"):
        if key in plot:
            return float(plot[key][0])
    raise KeyError(f"{name} not in the operating point")


def test_device_resistance(operating_point):
    for index, l in enumerate(PROBE_LENGTHS):
        simulated = 1.0 / abs(value(operating_point, f"vr{index}"))
        assert ladder_solve.resistance(l) == pytest.approx(simulated, rel=1e-3), l


def test_footer_constant(operating_point):
    simulated = 1e-3 / abs(value(operating_point, "vbot"))
    assert ladder_solve.FOOTER_TT == pytest.approx(simulated, rel=0.01)


def test_top_switch_constant(operating_point):
    simulated = (0.4 - value(operating_point, "stop")) / 10e-6
    assert ladder_solve.TOP_SWITCH_TT == pytest.approx(simulated, rel=0.01)


def test_whole_ladder_taps(operating_point):
    worst = 0.0
    for k in range(1, 32):
        error = (value(operating_point, f"t{k}") - ladder_solve.law(k, 0.4)) * 1e3
        worst = max(worst, abs(error))
    assert worst < 0.2
