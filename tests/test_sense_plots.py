import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import sense_plots  # noqa: E402
from sense_plots import PlotError  # noqa: E402


def test_figures_known_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("bl1_7               =  1.266228e+00\nv1_minus_vref = 0.392113\nvref_minus_v0 = 0.25\n")
    figures = sense_plots.read_figures(log)
    assert figures["v1_minus_vref"] == pytest.approx(0.392113)
    assert figures["vref_minus_v0"] == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["v1_minus_vref = nan\n", "v1_minus_vref = inf\n", "v1_minus_vref = 0.3V\n"])
def test_figures_garbled(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(PlotError):
        sense_plots.read_figures(log)


def test_figures_missing(tmp_path):
    with pytest.raises(PlotError):
        sense_plots.read_figures(tmp_path / "run.log")


def test_worst_margin_both_orders():
    assert sense_plots.worst_margin_corner({"tt": (0.40, 0.41), "ss_cold": (0.39, 0.42)}) == "ss_cold"
    assert sense_plots.worst_margin_corner({"ss_cold": (0.42, 0.39), "tt": (0.40, 0.41)}) == "ss_cold"
    assert sense_plots.worst_margin_corner({"ss_cold": (0.42, 0.41), "tt": (0.40, 0.41)}) == "tt"
    with pytest.raises(PlotError):
        sense_plots.worst_margin_corner({})


def test_margin_figure_missing(tmp_path):
    for corner in sense_plots.CORNERS:
        folder = tmp_path / "margin" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("v1_minus_vref = 0.4\n" + ("vref_minus_v0 = 0.4\n" if corner != "fs_hot" else ""))
    with pytest.raises(PlotError, match="fs_hot"):
        sense_plots.read_margins(tmp_path)


def table_text(rows):
    return "time v(a) v(b)\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows)


def test_table_known_columns(tmp_path):
    path = tmp_path / "bitlines.txt"
    path.write_text(table_text([(index * 1e-9, 1.0, 2.0 * index) for index in range(12)]))
    table = sense_plots.read_table(path)
    assert table["v(b)"][5] == 10.0
    assert table["time"][11] == pytest.approx(11e-9)


@pytest.mark.parametrize("bad", ["short row", "text", "few points", "no header"])
def test_table_garbled(tmp_path, bad):
    rows = [(index * 1e-9, 1.0, 2.0) for index in range(12)]
    text = table_text(rows)
    if bad == "short row":
        text += "1e-8 1.0\n"
    elif bad == "text":
        text += "1e-8 1.0 x\n"
    elif bad == "few points":
        text = table_text(rows[:3])
    else:
        text = text.split("\n", 1)[1]
    path = tmp_path / "bitlines.txt"
    path.write_text(text)
    with pytest.raises(PlotError):
        sense_plots.read_table(path)
