"""scripts/wire_report.py: figures read from run logs, the table's rows, and what must fail."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wire_report", ROOT / "scripts" / "wire_report.py")
wr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wr)


def _tree(tmp, skip=None, bad=None, sim_names=False):
    sd, dd = tmp / "signoff", tmp / "dqs"
    for k, c in enumerate(wr.CORNERS):
        for j, w in enumerate(wr.LOADS):
            r = wr.run_name(c, w)
            # distinct values at every corner and load, so a swapped row or column shows
            lane = {"eye_mv": 100 + 10 * k - 5 * j, "model_eye_mv": 90 + 10 * k - 5 * j,
                    "model_eye_width_ui": 0.5 + 0.01 * k, "dly_code": 20 + k + 3 * j,
                    "energy_pj_bit": 0.8 + 0.01 * j, "errors": j, "bits": 256}
            files = {("lane", "command.log"): lane,
                     ("slicer", "command.log"): {"raw_sigma_mv": 20 + k, "offset_mv": 4 + j},
                     ("dqs_path", "command.log"): {"delay_r_ps_c0": 150 + 50 * k + 20 * j}}
            if c == "ss":
                files[("tx", "command.log")] = {"latency_ps": 75 + 10 * j}
            for (bench, name), figs in files.items():
                if skip == (bench, r):
                    continue
                rr = f"{c}_wire_ff_0.15" if sim_names and bench == "dqs_path" and r == c else r
                base = (dd if bench == "dqs_path" else sd) / "spec" / bench / rr
                base.mkdir(parents=True, exist_ok=True)
                lines = ["ngspice chatter", "Error: nothing"] + [f"{n} = {v}" for n, v in figs.items()]
                if bad == (bench, r):            # the measure failed: ngspice printed no number
                    lines = [ln if not ln.startswith("delay_r_ps_c0") else "delay_r_ps_c0 = " for ln in lines]
                (base / name).write_text("\n".join(lines) + "\n")
    return sd, dd


def test_known_tree_gives_each_figure_in_its_row(tmp_path):
    rows = wr.collect(*_tree(tmp_path))
    assert rows[("ss", 0.3)]["eye_mv"] == 105 and rows[("ss", 0.15)]["eye_mv"] == 110
    assert rows[("ff", 0.3)]["dqs_insertion_ps"] == 270 and rows[("tt", 0.15)]["dly_code"] == 20
    assert rows[("ss", 0.3)]["tx_latency_ps"] == 85 and rows[("tt", 0.3)]["tx_latency_ps"] is None
    text = wr.table(rows).splitlines()
    assert len(text) == 2 + 6
    assert text[2].startswith("| tt | 0.15 fF | 100.0 |") and text[5].startswith("| ss | 0.30 fF | 105.0 |")
    assert "| not run |" in text[2] and "| 85.00 |" in text[5] and "| 1 / 256 |" in text[5]


def test_a_missing_run_a_missing_figure_or_an_empty_value_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wr.collect(*_tree(tmp_path / "a", skip=("slicer", "ff_wire_ff_0.3")))
    with pytest.raises(KeyError):
        wr.collect(*_tree(tmp_path / "b", bad=("dqs_path", "tt")))
    sd, dd = _tree(tmp_path / "c")
    log = sd / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("eye_mv = 100", "eye_crossing_mv = 100"))
    with pytest.raises(KeyError):
        wr.collect(sd, dd)


def test_the_dqs_runs_of_a_sim_at_both_loads_are_found_by_their_folder_names(tmp_path):
    rows = wr.collect(*_tree(tmp_path, sim_names=True))
    assert rows[("ss", 0.15)]["dqs_insertion_ps"] == 200 and rows[("ss", 0.3)]["dqs_insertion_ps"] == 220
