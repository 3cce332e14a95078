from mustel import crossings, wire_report


def record(case, bench, exit_code=0, **figures):
    return {"case": case, "bench": bench, "exit": exit_code, "reason": "" if exit_code == 0 else "stopped",
            "figures": figures}


def test_cells_give_the_figure_or_why_there_is_none():
    records = {("1x_tt", "osc"): record("1x_tt", "osc", overlap_pct=58.924, kvco_ghz_per_v_min=0.4673,
                                        kvco_ghz_per_v_max=1.0578),
               ("2x_tt", "osc"): record("2x_tt", "osc", 1),
               ("1x_ss", "osc"): record("1x_ss", "osc", fmin_ghz=1.9)}
    assert wire_report.cell(records, 1, "tt", "osc", "overlap_pct", ".2f") == "58.92"
    assert wire_report.cell(records, 1, "tt", "osc", ("kvco_ghz_per_v_min", "kvco_ghz_per_v_max"), ".3f") == \
        "0.467, 1.058"
    assert wire_report.cell(records, 2, "tt", "osc", "overlap_pct", ".2f") == "failed"
    assert wire_report.cell(records, 1, "ss", "osc", "overlap_pct", ".2f") == "missing"
    assert wire_report.cell(records, 2, "ff", "osc", "overlap_pct", ".2f") == "not run"


def test_report_has_a_column_for_each_corner_and_factor_and_lists_every_run():
    records = {("1x_tt", "loop"): record("1x_tt", "loop", spur_dbc=-53.7),
               ("2x_tt", "loop"): record("2x_tt", "loop", spur_dbc=-51.2)}
    text = wire_report.report(records)
    header = next(line for line in text.splitlines() if line.startswith("| Figure"))
    assert header.count("|") == 2 + 2 * 3 + 1
    spur = next(line for line in text.splitlines() if line.startswith("| Reference spur"))
    assert "| -53.7 | -51.2 | not run |" in spur
    assert "| 1x_tt loop | 0 |" in text and "| 2x_tt loop | 0 |" in text


def test_records_written_by_the_runner_read_back(tmp_path):
    path = tmp_path / "2x_ss_quad.txt"
    path.write_text("\n".join(["case: 2x_ss", "bench: quad", "command: x", "folder: y", "exit: 0", "reason: ",
                               "", "# FIGURES", "error_deg = 2.9", "", "# STANDARD OUTPUT", "", crossings.END]) + "\n")
    loaded = crossings.load(path)
    assert loaded["case"] == "2x_ss" and loaded["figures"] == {"error_deg": 2.9}
    path.write_text(path.read_text().replace(crossings.END, ""))
    try:
        crossings.load(path)
    except crossings.CrossingError:
        return
    raise AssertionError("a record without its end line was read")
