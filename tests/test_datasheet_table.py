# ----------------------------------------------------------------------
# test_datasheet_table.py  Datasheet table and plot readers
# ----------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from prescaler import datasheet_table, plot_datasheet
from prescaler.datasheet_table import DatasheetError
from prescaler.measure import MeasureError
from prescaler.plot_datasheet import PlotError

CASES = "tests/cases"
CONFIG = (f"{CASES}/datasheet_config.toml",)
PENDING = f"{CASES}/datasheet_pending"
VALUES = datasheet_table.ROOT / CASES / "datasheet_values.csv"
SIGNOFF_TABLE = datasheet_table.ROOT / CASES / "datasheet_table.md"


def rows(values=VALUES, signoff_table=SIGNOFF_TABLE):
    text = datasheet_table.table(values, CONFIG, PENDING, signoff_table)
    lines = text.splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    out = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        assert len(cells) == len(header)
        out[cells[0].split("`")[1]] = dict(zip(header, cells))
    return out


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_every_row_is_printed_in_order():
    assert list(rows()) == ["duty", "hold", "lock_mismatch", "residual",
                            "model_agreement", "lock_range", "replica_swing"]


def test_least_and_greatest_in_either_order():
    table = rows()
    # duty: greatest first, least last
    assert (table["duty"]["Min"], table["duty"]["Typ (tt)"], table["duty"]["Max"]) == ("46.4", "49.0", "51.5")
    # replica_swing: least first, greatest last
    assert (table["replica_swing"]["Min"], table["replica_swing"]["Max"]) == ("356", "449")
    assert table["replica_swing"]["Typ (tt)"] == "400"


def test_typical_spans_the_tt_inputs_and_skips_samples():
    table = rows()
    assert table["hold"]["Typ (tt)"] == "1.25 to 3.50"
    assert (table["hold"]["Min"], table["hold"]["Max"]) == ("0.50", "12.5")
    assert table["lock_mismatch"]["Typ (tt)"] == ""
    assert (table["lock_mismatch"]["Min"], table["lock_mismatch"]["Max"]) == ("0.75", "4.00")
    assert table["lock_mismatch"]["Corners"] == "tt, 3 samples"


def test_limits_conditions_and_sources():
    table = rows()
    assert table["duty"]["Limit"] == "45 to 55"
    assert table["residual"]["Limit"] == "-1 to 1"
    assert table["hold"]["Limit"] == "≤ 10"
    assert table["hold"]["Conditions"] == "fin 2.42, 2.48 GHz, code found at 2.45 GHz, 400 mV"
    assert table["duty"]["Corners"] == "all 3"
    assert table["model_agreement"]["Corners"] == "tt"
    assert table["duty"]["Source"] == "extracted core"
    assert table["residual"]["Source"] == "model driven by the logic"
    assert table["replica_swing"]["Source"] == "schematic"
    assert table["replica_swing"]["Row"] == "`replica_swing` (own row)"


def test_status_from_pending_benches_and_signoff():
    table = rows()
    assert table["duty"]["Status"] == "met"
    assert table["replica_swing"]["Status"] == "met"
    assert table["hold"]["Status"] == "not met (signoff/pending)"
    assert table["residual"]["Status"] == "not met, no figure (signoff/pending)"
    assert table["model_agreement"]["Status"] == "not built yet"
    assert table["lock_range"]["Status"] == "missed (stretch)"


def test_values_split_over_two_files(tmp_path):
    header, *lines = VALUES.read_text().splitlines()
    first, second = tmp_path / "first.csv", tmp_path / "second.csv"
    first.write_text("\n".join([header, *[l for l in lines if l.startswith("duty,")]]) + "\n")
    second.write_text("\n".join([header, *[l for l in lines if not l.startswith("duty,")]]) + "\n")
    assert rows([first, second]) == rows()


# ----------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------

def test_row_in_two_values_files_fails():
    with pytest.raises(DatasheetError, match="more than one values file"):
        rows([VALUES, VALUES])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing values file"):
        rows(tmp_path / "values.csv")


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match="line 3.*forty-eight"):
        rows(datasheet_table.ROOT / CASES / "datasheet_garbled.csv")


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nduty,48.3\n")
    with pytest.raises(DatasheetError, match="columns"):
        rows(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nduty,tt,48.3\n")
    with pytest.raises(DatasheetError, match="line 2"):
        rows(path)


def test_unknown_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + "jitter,tt,1.0,ps,schematic\n")
    with pytest.raises(DatasheetError, match="jitter"):
        rows(path)


def test_met_row_without_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    kept = [line for line in VALUES.read_text().splitlines() if not line.startswith("duty,")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="row duty has no figure"):
        rows(path)


def test_missing_signoff_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    shutil.copy(VALUES, path)
    with pytest.raises(DatasheetError, match="missing signoff table"):
        rows(path, signoff_table=None)


def test_command_line_reports_error(tmp_path, capsys):
    code = datasheet_table.main([str(tmp_path / "values.csv")])
    assert code == 1
    assert "missing values file" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Readers of the datasheet plots
# ----------------------------------------------------------------------

def bank_text(order):
    return "\n".join(f"# code {code:2d}  f0 {700 - code:9.3f} MHz" for code in order) + "\nspan = 1.1\n"


def test_bank_frequencies_in_any_order():
    forward = plot_datasheet.bank_frequencies(bank_text(range(64)))
    backward = plot_datasheet.bank_frequencies(bank_text(reversed(range(64))))
    assert forward[0] == 700.0 and forward[63] == 637.0
    assert np.array_equal(forward, backward)


def test_bank_frequencies_missing_code_fails():
    with pytest.raises(PlotError, match="1 of 64 codes missing"):
        plot_datasheet.bank_frequencies(bank_text(range(63)))


def test_bank_frequencies_garbled_line_fails():
    text = bank_text(range(64)).replace("f0   690.000 MHz", "f0 six hundred MHz")
    with pytest.raises(PlotError, match="unread code line"):
        plot_datasheet.bank_frequencies(text)


def test_bank_frequencies_duplicate_code_fails():
    with pytest.raises(PlotError, match="code 5 is printed twice"):
        plot_datasheet.bank_frequencies(bank_text([*range(64), 5]))


def locked_edges(phase_deg, fin=2.45e9, count=100, wobble=0.0):
    k = np.arange(1, count + 1)
    phase = phase_deg + wobble * np.where(k % 2, 1.0, -1.0)
    return (4 * k + phase / 360.0) / fin


@pytest.mark.parametrize("phase", [40.0, -100.0, 170.0])
def test_mean_locked_phase_known_answer(phase):
    found = plot_datasheet.mean_locked_phase(locked_edges(phase), 0.0, 2.45e9)
    assert found == pytest.approx(phase, abs=1e-6)


def test_mean_locked_phase_across_the_wrap():
    # edges alternate between 176 and -176 deg, whose mean is near 180, not 0
    found = plot_datasheet.mean_locked_phase(locked_edges(180.0, wobble=4.0), 0.0, 2.45e9)
    assert abs(found) == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("clock, start, answer", [(155.0, 255.0, 50.0), (50.0, -100.0, -50.0)])
def test_mean_locked_phase_adds_the_source_start(clock, start, answer):
    # in_a = sin(2 pi fin t + start): its crossings lie start earlier
    found = plot_datasheet.mean_locked_phase(locked_edges(clock), 0.0, 2.45e9, start)
    assert found == pytest.approx(answer, abs=1e-6)


def test_source_phase_of_a_resumed_deck():
    deck = "* lock\n.param fin=2.450000e+09 amp=4.000000e-01 phase=2.550294e+02\nva a 0 sin(0 1 1)\n"
    assert plot_datasheet.source_phase(deck) == pytest.approx(255.0294)


def test_source_phase_of_a_kicked_deck_is_zero():
    assert plot_datasheet.source_phase(".param fin=2.45e9 amp=0.4\n") == 0.0


@pytest.mark.parametrize("line", [".param fin=2.45e9 phase=abc", ".param phase=nan",
                                  ".param phase=10\n.param phase=20"])
def test_source_phase_garbled_fails(line):
    with pytest.raises(PlotError):
        plot_datasheet.source_phase(line)


def test_mean_locked_phase_too_few_edges_fails():
    with pytest.raises(MeasureError, match="97 needed"):
        plot_datasheet.mean_locked_phase(locked_edges(40.0, count=90), 0.0, 2.45e9)


RECORD = """\
| Corner | Netlist | Code | Centre | Half-range | Lock from | Lock to |
|---|---|---|---|---|---|---|
| tt | extracted | 20 | -2.03% | 2.43% | 2.342 GHz | 2.459 GHz |
| tt | schematic with 46 fF | 22 | -2.24% | 3.28% (rising sweep) | held | 2.481 GHz |
| ss_hot_hicap | extracted | 8 | +0.02% | 1.27% | 2.423 GHz | 2.485 GHz |
"""


def test_lock_range_points_known_answer():
    assert plot_datasheet.lock_range_points(RECORD) == [("tt", 2.43), ("ss_hot_hicap", 1.27)]


def test_lock_range_points_garbled_fails():
    with pytest.raises(PlotError, match="unread half-range"):
        plot_datasheet.lock_range_points(RECORD.replace("1.27%", "about 1.3"))
    with pytest.raises(PlotError, match="no Corner"):
        plot_datasheet.lock_range_points(RECORD.replace("Half-range", "Width"))
    with pytest.raises(PlotError, match="no half-range"):
        plot_datasheet.lock_range_points("no table here\n")


def agreement_folder(tmp_path, text):
    folder = tmp_path / "spec" / "agreement" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


def test_read_agreement_known_answer(tmp_path):
    folder = agreement_folder(tmp_path, "code = 21\nf0_mhz = 610.9\nf_lock_400_mhz = 14.5\n"
                                        "f_lock_200_mhz = 9.25\ndelta_mhz = -3.0\n")
    assert plot_datasheet.read_agreement(folder) == {
        "f0_mhz": 610.9, "f_lock_400_mhz": 14.5, "f_lock_200_mhz": 9.25, "delta_mhz": -3.0}


def test_read_agreement_missing_or_garbled_fails(tmp_path):
    with pytest.raises(PlotError, match="no command.log"):
        plot_datasheet.read_agreement(tmp_path)
    folder = agreement_folder(tmp_path, "f_lock_400_mhz = 14.5\nf_lock_200_mhz = nan-ish\n")
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.read_agreement(folder)


def test_read_agreement_missing_figure_fails(tmp_path):
    folder = agreement_folder(tmp_path, "f0_mhz = 610.9\nf_lock_400_mhz = 14.5\ndelta_mhz = 1\n")
    with pytest.raises(PlotError, match="no f_lock_200_mhz"):
        plot_datasheet.read_agreement(folder)


class Axis:
    def plot(self, x, y, *args, **kwargs):
        self.x, self.y, self.label = list(x), list(y), kwargs.get("label")


def test_model_line_in_percent_of_the_centre(tmp_path):
    folder = agreement_folder(tmp_path, "f0_mhz = 610\nf_lock_400_mhz = 15\n"
                                        "f_lock_200_mhz = 6\ndelta_mhz = -10\n")
    axis = Axis()
    assert plot_datasheet.draw_model_line(axis, folder) == pytest.approx(2.5)
    assert axis.x == [200, 400]
    assert axis.y == pytest.approx([1.0, 2.5])
    assert "-1.64%" in axis.label
