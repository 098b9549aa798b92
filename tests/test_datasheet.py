import shutil
from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import DatasheetError, span

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "cedtick_timing.png").write_bytes(b"stand-in picture")
    return tmp_path / "case", doc


def build(case):
    folder, doc = case
    return datasheet.build(folder / "run", folder / "root", doc)


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sheet")
    doc = folder / "doc"
    doc.mkdir()
    (doc / "cedtick_timing.png").write_bytes(b"stand-in picture")
    path = datasheet.build(CASE / "run", CASE / "root", doc)
    return path.read_text(), doc


def test_characteristics_lines(sheet):
    text, _ = sheet
    lines = text.splitlines()
    expected = [
        "| freq_trimmed | -0.087 (slow) | 0.066 | 0.066 (tt) | % | at least -1, at most 1 | 27 °C, 1.2 V | trim, tt, slow, fast | schematic, timing core extracted |",
        "| pd_current | 1.281 (tt) | 1.281 | 1.671 (fast) | nA | at most 5 | 70 °C, 1.32 V, averaged from 0.9 to 1 ms after power-up "
        "while the current still falls, an upper bound on the settled current | pd, tt, slow, fast | schematic, timing core extracted |",
        "| sequencer_leakage | 1.964 (slow) | 14.66 | 89.13 (fast) | nA | none (stretch) | 70 °C, 1.32 V | pd, tt, slow, fast | schematic, timing core extracted |",
        "| duty_cycle | 49.2 (tt) | 49.95 (mean) | 50.9 (tt) | % | at least 45, at most 55 | 4 mismatch samples | osc, tt, 4 samples | schematic |",
        "| period_jitter | - | 44.1 | - | ns | at most 100 (stretch) | the corner's own supply and temperature | noise, tt | schematic |",
        "| pd_stretch | 2.902 (fast) | 4.307 | 6.736 (slow) | us | at least 2 | the corner's own supply and temperature | stretch, tt, slow, fast | schematic |",
        "| bias_loop_pm | 67.65 (slow) | 70.63 | 71.47 (fast) | deg | at least 60 | the corner's own supply and temperature | loop, tt, slow, fast | bench netlist |",
        "| model_agreement | - | -0.42 | - | % | at least -2, at most 2 | the corner's own supply and temperature | model, tt | model against the transistor core (model) |",
        "| logic_bench |  | not measured, open in signoff/pending |  | failures | at most 0 | the corner's own supply and temperature | logic | - |",
        "| current_spread |  | 0.0095 (sigma/mean) |  |  | at most 0.015 | 4 mismatch samples | current_mismatch, tt, 4 samples | schematic |",
        "| tt | 58 | 50.93 | 142.4 | 172.9 |",
        "| fast | 1.671 | 89.13 | -0.009 |",
        "| period jitter | 44.1 | ns rms |",
    ]
    for line in expected:
        assert line in lines


def test_pin_figures(sheet):
    text, _ = sheet
    assert "-0.02 to -0.0011 nA in run" in text
    assert "-0.009 to -0.002 nA in power-down" in text
    assert "0.71 pC with 25 mV at slow and 1.39 pC with 271 mV at fast" in text
    assert "at least 2.902 us over the three corners" in text
    assert "after a 100 ns low pulse on en was 3.1 us" in text
    assert "codes 58 at tt, 118 at slow and 7 at fast" in text
    assert "| rst_n | input | asynchronous reset of the sequencer, active low. Hold low until vdda and vddd are both within 1.08 to 1.32 V |" in text.splitlines()


def test_plots_are_small(sheet):
    _, doc = sheet
    for name in ("datasheet_code.png", "datasheet_drift.png", "datasheet_wake.png", "datasheet_duty.png"):
        size = (doc / name).stat().st_size
        assert 1000 < size < 60000, name


def test_span_in_both_orders():
    low = {"corner": "slow", "value": -0.087}
    high = {"corner": "fast", "value": 0.0108}
    middle = {"corner": "tt", "value": 0.066}
    for records in ([low, middle, high], [high, middle, low], [middle, high, low]):
        least, greatest = span(records)
        assert least["corner"] == "slow"
        assert greatest["corner"] == "tt"
    with pytest.raises(DatasheetError):
        span([])


def test_missing_values_fails(case):
    (case[0] / "run/spec/values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        build(case)


def test_missing_report_fails(case):
    (case[0] / "run/report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        build(case)


@pytest.mark.parametrize("bench", ["stretch", "wake", "pd", "noise", "trim", "model", "osc"])
def test_missing_bench_fails(case, bench):
    shutil.rmtree(case[0] / "run/spec" / bench)
    with pytest.raises(DatasheetError, match=bench):
        build(case)


def test_missing_corner_fails(case):
    shutil.rmtree(case[0] / "run/spec/wake/slow")
    with pytest.raises(DatasheetError, match="slow"):
        build(case)


def test_missing_layout_picture_fails(case):
    (case[1] / "cedtick_timing.png").unlink()
    with pytest.raises(DatasheetError, match="make layout"):
        build(case)


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("file, old, new", [
    ("run/spec/values.csv", "temp_drift,tt temp=27 vdd=1.2,10.75", "temp_drift,tt temp=27 vdd=1.2,10.7s"),
    ("run/spec/values.csv", "wake_ready,slow,147.2,us,schematic", "wake_ready,slow,147.2"),
    ("run/spec/values.csv", "wake_ready,slow,", "wake_ready,nokit,"),
    ("run/spec/wake/fast/command.log", "vref_kick_mv = 271", "vref_kick_mv = 27l"),
    ("run/spec/stretch/tt/run.log", "stretch_us = 4.3070", "stretch_us = nan"),
    ("run/spec/trim/slow_temp_27_vdd_1.2/command.log", "# code 118, 1.08 V", "# code 118, 1.08V"),
    ("run/spec/model/tt/model_sweep.csv", "\n64,", "\n65,"),
    ("run/spec/osc/tt_sample_3/run.log", "duty_pct = 49.2", "duty = 49.2"),
    ("run/spec/wake/tt/wake.txt", "v(ready)", "v(ready_n)"),
])
def test_garbled_input_fails(case, file, old, new):
    replace(case[0] / file, old, new)
    with pytest.raises(DatasheetError):
        build(case)


def test_row_without_value_must_be_pending(case):
    replace(case[0] / "root/signoff/pending", "cedtick:spec:logic_bench", "cedtick:spec:logic_route")
    with pytest.raises(DatasheetError, match="logic_bench"):
        build(case)


def test_command_reports_failure(case, capsys, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", case[0] / "root")
    assert datasheet.main(["--run", str(case[0] / "absent"), "--doc", str(case[1])]) == 1
    assert "report.json is missing" in capsys.readouterr().err
