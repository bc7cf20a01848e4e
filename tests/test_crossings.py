"""Tests of the crossings campaign's set-up and report."""

import tomllib

import pytest

from lahar import crossings


def test_crossings_hold_the_band_benches_and_the_inductor_extremes():
    every = list(crossings.crossings())
    assert len({crossing.name for crossing in every}) == len(every) == 40 + 20
    nominal = [crossing for crossing in every if crossing.inductor_scale == 1.0]
    assert len(nominal) == 40
    assert nominal[0].name == "tt_typ_vcc1v9_vbias2v7_0c"
    assert all({"sparam_5g4", "compression_5g4", "sleep"} <= set(crossing.benches) for crossing in nominal)
    assert all("powerdown" not in crossing.benches for crossing in nominal)

    # Every process pair runs both inductor extremes at both ends, with the RF benches of both bands
    scaled = [crossing for crossing in every if crossing.inductor_scale != 1.0]
    assert sorted({crossing.inductor_scale for crossing in scaled}) == [0.9, 1.1]
    assert {(crossing.process, crossing.passives) for crossing in scaled} == set(crossings.PROCESSES)
    assert {(crossing.vdd, crossing.vbias, crossing.temperature) for crossing in scaled} == {(1.9, 2.7, 70), (2.1, 3.3, 0)}
    assert all(set(crossing.benches) == {"sparam", "compression", "sparam_5g4", "compression_5g4"} for crossing in scaled)
    assert "ss_wcs_vcc1v9_vbias2v7_70c_l0v9" in {crossing.name for crossing in scaled}


def test_config_gives_the_inductor_scale_as_a_parameter(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    crossings.write_config()
    corners = {corner["name"]: corner for corner in tomllib.loads((tmp_path / crossings.CONFIG).read_text())["corner"]}
    assert len(corners) == 60
    assert corners["ss_wcs_vcc1v9_vbias2v7_70c_l0v9"]["params"] == {"vbias": 2.7, "inductor_scale": 0.9}
    assert corners["ff_bcs_vcc2v1_vbias3v3_0c_l1v1"]["params"] == {"vbias": 3.3, "inductor_scale": 1.1}
    assert corners["ff_bcs_vcc2v1_vbias3v3_0c_l1v1"]["hbt"] == "bcs"
    assert corners["tt_typ_vcc1v9_vbias2v7_0c"]["params"] == {"vbias": 2.7}
    assert "res" not in corners["tt_typ_vcc1v9_vbias2v7_0c"]


def test_command_runs_the_crossing_benches_or_a_trial():
    crossing = next(item for item in crossings.crossings() if item.inductor_scale == 1.1)
    line = crossings.command(crossing)
    assert line[:3] == ["signoff", "sim", str(crossings.CONFIG)]
    assert line[3:7] == list(crossings.INDUCTOR_BENCHES)
    assert line[line.index("--corner") + 1] == crossing.name
    assert line[-1] == str(crossings.FOLDER / crossing.name)
    trial = crossings.command(crossing, ["sparam_5g4"], crossings.TRIAL)
    assert trial[3:5] == ["sparam_5g4", "--corner"]
    assert trial[-1] == str(crossings.TRIAL / crossing.name)


LOG = """compression typical: op1db_dbm=8.8761, vce_max_v=1.3964
sparam_5g4 typical: s21_db=21.245, k_min=19.091
row op1db, met on the schematic: 8.87612 dBm (at least 5) at x
row s21_5g4, missed on the schematic: 12.0 dB (at least 14) at x
row vce_max_5g4, not measured
"""


def test_figures_and_rows_are_read_from_the_log():
    figures, missed, unmeasured = crossings.read_figures(LOG)
    assert figures == {"compression.op1db_dbm": "8.8761", "compression.vce_max_v": "1.3964",
                       "sparam_5g4.s21_db": "21.245", "sparam_5g4.k_min": "19.091"}
    assert missed == ["s21_5g4"] and unmeasured == ["vce_max_5g4"]


def test_report_marks_benches_that_a_crossing_does_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(crossings, "row_figures", lambda: {"s21_5g4": "sparam_5g4.s21_db"})
    scaled = next(item for item in crossings.crossings() if item.inductor_scale == 0.9)
    figures, missed, unmeasured = crossings.read_figures(LOG)
    crossings.write_report([(scaled, 1, figures, missed, unmeasured, "abc1234")])
    lines = (tmp_path / crossings.REPORT).read_text().splitlines()

    # Cut the table's lines at the columns of its rule
    rule = next(line for line in lines if line.startswith("===") and " " in line)
    spans, start = [], 0
    for width in (len(part) for part in rule.split(" ")):
        spans.append((start, start + width))
        start += width + 1

    def cells(line):
        return [line[begin:end].strip() for begin, end in spans]

    header = cells(lines[lines.index(rule) + 1])
    row = dict(zip(header, cells(next(line for line in lines if line.startswith(scaled.name)))))
    assert row["iq_ma"] == "not run" and row["current_ua"] == "not run"
    assert row["sparam_5g4.s21_db"] == "**21.25**"
    assert row["compression.op1db_dbm"] == "8.876"
    assert row["sparam_5g4.s11_db"] == "no figure"
    assert row["Rows missed or not measured"] == "s21_5g4, vce_max_5g4 not measured"


@pytest.mark.parametrize("arguments, message", [(["--only", "nowhere"], "no crossing is named nowhere"),
                                                 (["--benches", "drift"], "no bench named drift")])
def test_unknown_crossing_or_bench_is_refused(tmp_path, monkeypatch, arguments, message):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "commit", lambda: "abc1234")
    monkeypatch.setattr("sys.argv", ["crossings", *arguments])
    with pytest.raises(SystemExit, match=message):
        crossings.main()


def test_partial_report_names_the_crossings_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / crossings.FOLDER).mkdir(parents=True)
    (tmp_path / "doc").mkdir()
    first, second, *rest = list(crossings.crossings())
    (tmp_path / crossings.FOLDER / f"{first.name}.log").write_text(LOG)
    (tmp_path / crossings.FOLDER / f"{first.name}.exit").write_text("0\n")
    (tmp_path / crossings.FOLDER / f"{first.name}.commit").write_text("abc1234\n")
    with pytest.raises(SystemExit, match="has not run in full"):
        crossings.read_logs(None)
    results, missing = crossings.read_logs(None, partial=True)
    assert [item[0].name for item in results] == [first.name]
    assert missing == [second.name] + [item.name for item in rest]
    monkeypatch.setattr(crossings, "row_figures", lambda: {"s21_5g4": "sparam_5g4.s21_db"})
    crossings.write_report(results, missing)
    text = (tmp_path / crossings.REPORT).read_text()
    assert f"stopped before {len(missing)} of its {len(missing) + 1} crossings" in text
    assert second.name in text
