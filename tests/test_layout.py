import csv
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))

import denlog_core  # noqa: E402
import ladder_solve  # noqa: E402

STRAP_LIMIT_MV = 0.3
LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}
LABELS = {(68, 5): "met1", (69, 5): "met2"}
TOLERANCE = 1e-4


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, str(ROOT / "layout" / "denlog_core.py"), str(folder)], check=True, cwd=ROOT)
    return folder


@pytest.fixture(scope="module")
def layout(folder):
    library = gdstk.read_gds(str(folder / "denlog_ladder.gds"))
    cells = {cell.name: cell for cell in library.cells}
    assert "denlog_ladder" in cells
    return Layout(cells["denlog_ladder"])


@pytest.fixture(scope="module")
def straps(folder):
    return denlog_core.read_straps(folder / "denlog_ladder.straps.csv")


class Layout:
    """Rectangles of the flattened ladder by layer, with met1 and met2 joined into labelled nets."""

    def __init__(self, cell):
        self.boxes = {}
        self.shapes = []
        for polygon in cell.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            assert len(polygon.points) == 4, "every ladder shape is a rectangle"
            self.boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
            self.shapes.append(((polygon.layer, polygon.datatype), (x0, y0, x1, y1)))
        self.bbox = cell.bounding_box()
        self.labels = [(label.text, LABELS.get((label.layer, label.texttype)), label.origin)
                       for label in cell.get_labels()]
        self.join()

    def layer(self, name):
        return np.array(self.boxes.get(LAYERS[name], []), dtype=float).reshape(-1, 4)

    def join(self):
        metal = {name: self.layer(name) for name in ("li1", "met1", "met2")}
        offset = {"li1": 0, "met1": len(metal["li1"]), "met2": len(metal["li1"]) + len(metal["met1"])}
        parent = list(range(sum(len(boxes) for boxes in metal.values())))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        def union(i, j):
            parent[find(i)] = find(j)

        for name, boxes in metal.items():
            for i, box in enumerate(boxes):
                touching = np.nonzero((boxes[:, 0] <= box[2]) & (box[0] <= boxes[:, 2]) &
                                      (boxes[:, 1] <= box[3]) & (box[1] <= boxes[:, 3]))[0]
                for j in touching:
                    union(offset[name] + i, offset[name] + j)
        for cut_layer, lower_layer, upper_layer in (("mcon", "li1", "met1"), ("via", "met1", "met2")):
            for cut in self.layer(cut_layer):
                lower = self.containing(lower_layer, cut, metal)
                upper = self.containing(upper_layer, cut, metal)
                assert len(lower) and len(upper), f"{cut_layer} at {cut} misses a metal"
                for i in lower:
                    for j in upper:
                        union(offset[lower_layer] + i, offset[upper_layer] + j)

        names = {}
        for text, layer, (x, y) in self.labels:
            if layer is None:
                continue
            inside = self.containing(layer, (x, y, x, y), metal)
            assert len(inside), f"label {text} is not on {layer}"
            root = find(offset[layer] + inside[0])
            assert names.get(root, text) == text, f"{text} shorted to {names[root]}"
            names[root] = text
        self.metal = metal
        self.net_of = {name: [names.get(find(offset[name] + i)) for i in range(len(boxes))]
                       for name, boxes in metal.items()}

    @staticmethod
    def containing(layer, box, metal):
        boxes = metal[layer]
        return np.nonzero((boxes[:, 0] <= box[0] + TOLERANCE) & (boxes[:, 1] <= box[1] + TOLERANCE) &
                          (boxes[:, 2] >= box[2] - TOLERANCE) & (boxes[:, 3] >= box[3] - TOLERANCE))[0]

    def nets_at(self, layer, box):
        return {self.net_of[layer][i] for i in self.containing(layer, box, self.metal)}

    def cuts_in(self, name, box):
        cuts = self.layer(name)
        return cuts[(cuts[:, 0] >= box[0] - TOLERANCE) & (cuts[:, 1] >= box[1] - TOLERANCE) &
                    (cuts[:, 2] <= box[2] + TOLERANCE) & (cuts[:, 3] <= box[3] + TOLERANCE)]


def segment_squares(layout, segment):
    """Squares of one strap segment, from the width of the drawn rectangle along it."""
    layer, x0, y0, x1, y1, width = segment
    box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    across = 1 if y0 == y1 else 0
    widths = [layout.metal[layer][i][across + 2] - layout.metal[layer][i][across]
              for i in layout.containing(layer, box, layout.metal)]
    assert any(abs(w - width) < TOLERANCE for w in widths), f"no {layer} of width {width} along {segment}"
    return (abs(x1 - x0) + abs(y1 - y0)) / width


# OUTPUTS AND ABUTMENT

def test_outputs(folder):
    for name in ("denlog_ladder.gds", "denlog_footer.gds", "denlog_tree.gds", "denlog_ladder.straps.csv",
                 "denlog_ladder.taps.csv"):
        assert (folder / name).stat().st_size > 0, name


def test_tap_pins_on_the_right_edge(layout):
    (_, _), (right, _) = layout.bbox
    pins = {text: origin for text, layer, origin in layout.labels if layer == "met1"}
    for k in range(1, denlog_core.TAPS + 1):
        y = denlog_core.FIRST + k * denlog_core.PITCH
        assert pins[f"T{k}"][1] == pytest.approx(y, abs=TOLERANCE)
        stubs = [box for box in layout.boxes[(68, 16)] if box[2] == pytest.approx(right, abs=TOLERANCE)
                 and (box[1] + box[3]) / 2 == pytest.approx(y, abs=TOLERANCE)]
        assert len(stubs) == 1, f"T{k}"
        assert stubs[0][3] - stubs[0][1] == pytest.approx(0.3, abs=TOLERANCE)


def test_margin_from_abutting_edges(layout):
    (_, bottom), (right, _) = layout.bbox
    bot = [box for box in layout.boxes[(68, 16)] if box[1] == pytest.approx(bottom, abs=TOLERANCE)]
    assert len(bot) == 1 and bot[0][2] - bot[0][0] >= 2.0
    taps = [denlog_core.FIRST + k * denlog_core.PITCH for k in range(1, denlog_core.TAPS + 1)]
    for layer, box in layout.shapes:
        near_right = box[2] > right - denlog_core.MARGIN + TOLERANCE
        near_bottom = box[1] < bottom + denlog_core.MARGIN - TOLERANCE
        if near_right:
            assert layer in ((68, 20), (68, 16)), f"{layer} {box} near the right edge"
            assert any(box[1] >= y - 0.15 - TOLERANCE and box[3] <= y + 0.15 + TOLERANCE for y in taps), box
        if near_bottom:
            assert layer in ((68, 20), (68, 16)), f"{layer} {box} near the bottom edge"
            assert box[0] >= bot[0][0] - TOLERANCE and box[2] <= bot[0][2] + TOLERANCE, box


# STRAP ERROR

def test_strap_error_within_limit(folder, straps):
    bare, strapped = denlog_core.strap_errors(straps)
    change = strapped - bare
    assert np.max(np.abs(change)) <= STRAP_LIMIT_MV
    with open(folder / "denlog_ladder.taps.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["tap"] for row in rows] == [f"T{k}" for k in range(1, 32)]
    written = np.array([float(row["strap_error_mv"]) for row in rows])
    assert written == pytest.approx(change, abs=2e-5)


def test_bottom_strap_known_answer(straps):
    # a strap under xc0 adds to the footer, which the solver already models
    trial = [dict(item, ohms=1e-3) for item in straps]
    bottom = next(item for item in trial if item["start"] == "xc0.BOT")
    bottom["ohms"] = 10.0
    _, strapped = denlog_core.strap_errors(trial)
    lengths = ladder_solve.solve()
    expected = ladder_solve.errors_mv(lengths, "tt", footer=ladder_solve.FOOTER_TT + 10.0)
    assert strapped == pytest.approx(expected, abs=1e-4)
    assert expected[0] > 0.02


def test_worst_in_both_orders():
    assert denlog_core.worst([0.1, -0.2]) == -0.2
    assert denlog_core.worst([-0.2, 0.1]) == -0.2
    assert denlog_core.worst([0.3, -0.2]) == 0.3


def test_strap_resistance(straps):
    sheet = {"met1": 0.125, "met2": 0.125}
    cut = {"mcon": 9.3, "via": 4.5}
    for item in straps:
        ohms = sum(sheet[s[0]] * (abs(s[3] - s[1]) + abs(s[4] - s[2])) / s[5] for s in item["segments"])
        ohms += sum(cut[kind] / count for kind, count, _ in item["contacts"])
        assert item["ohms"] == pytest.approx(ohms, abs=1e-3), item["start"]
        assert item["mcon"] == sum(count for kind, count, _ in item["contacts"] if kind == "mcon")
        assert item["via"] == sum(count for kind, count, _ in item["contacts"] if kind == "via")


# STRAP LIST AGAINST THE DRAWING

def test_straps_found_in_gds(layout, straps):
    for item in straps:
        squares = {"met1": 0.0, "met2": 0.0}
        for segment in item["segments"]:
            layer, x0, y0, x1, y1, _ = segment
            box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            assert layout.nets_at(layer, box) == {item["net"]}, f"{item['start']} {segment}"
            squares[layer] += segment_squares(layout, segment)
        assert item["met1_squares"] == pytest.approx(squares["met1"], abs=1e-3), item["start"]
        assert item["met2_squares"] == pytest.approx(squares["met2"], abs=1e-3), item["start"]
        for kind, count, box in item["contacts"]:
            cuts = layout.cuts_in(kind, box)
            assert len(cuts) == count >= 2, f"{item['start']} {kind} {box}"
            for cut in cuts:
                assert layout.nets_at("met1", tuple(cut)) == {item["net"]}, f"{item['start']} {kind} {cut}"


def test_every_joint_listed(layout, straps):
    listed = {tuple(round(v, 3) for v in box) for item in straps for kind, _, box in item["contacts"]
              if kind == "mcon"}
    heads = set()
    for box in layout.layer("li1"):
        if abs(box[2] - box[0] - 2.16) > TOLERANCE or abs(box[3] - box[1] - 0.69) > TOLERANCE:
            continue
        nets = set()
        for cut in layout.cuts_in("mcon", box):
            nets |= layout.nets_at("met1", tuple(cut))
        assert len(nets) == 1, f"head at {box} on {nets}"
        if nets != {"VSS"}:
            heads.add(tuple(round(v, 3) for v in box))
    assert len(heads) == 2 * 36
    assert heads == listed


# BROKEN INPUTS

def garbled(folder, tmp_path, change):
    lines = (folder / "denlog_ladder.straps.csv").read_text().splitlines()
    path = tmp_path / "straps.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_garbled_line_fails(folder, tmp_path):
    path = garbled(folder, tmp_path, lambda lines: lines[:3] + [lines[3].replace("met1 ", "met1 x", 1)] + lines[4:])
    with pytest.raises(ValueError):
        denlog_core.read_straps(path)


def test_truncated_list_fails(folder, tmp_path):
    path = garbled(folder, tmp_path, lambda lines: lines[:5] + [lines[5][:20]])
    with pytest.raises(ValueError):
        denlog_core.read_straps(path)
    with pytest.raises(ValueError):
        denlog_core.read_straps(garbled(folder, tmp_path, lambda lines: lines[:1]))
    with pytest.raises(OSError):
        denlog_core.read_straps(tmp_path / "missing.csv")


def test_missing_strap_fails(straps):
    with pytest.raises(ValueError, match="xc0.BOT"):
        denlog_core.strap_errors([item for item in straps if item["start"] != "xc0.BOT"])
