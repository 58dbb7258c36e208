# ==============================================================================
# test_datasheet_plots.py  Reading a run for the datasheet curves
# ==============================================================================

import pytest

import datasheet_plots


def test_printed_reads_figures_and_skips_other_lines(tmp_path):
    (tmp_path / "run.log").write_text(
        "Note: Starting dynamic gmin stepping\n"
        "gain_db = 17.25\n"
        "tilt_db=-0.125\n"
        "code = 7 extra words\n"
        "nf_db = nan\n")
    figures = datasheet_plots.printed(tmp_path)
    assert figures["gain_db"] == 17.25
    assert figures["tilt_db"] == -0.125
    assert "code" not in figures
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figure(figures, "nf_db", tmp_path)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figure(figures, "s11_db", tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.printed(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.run_folder(tmp_path, "ac", "tt")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.main([str(tmp_path / "absent"), str(tmp_path / "doc"), "run"])
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.main([str(tmp_path), str(tmp_path / "doc"), "run"])
    assert not list((tmp_path / "doc").glob("*.png"))


def test_command_log_is_read_and_two_logs_fail(tmp_path):
    (tmp_path / "command.log").write_text("code = 9\nbest_code = 8\n")
    figures = datasheet_plots.printed(tmp_path)
    assert (figures["code"], figures["best_code"]) == (9.0, 8.0)
    (tmp_path / "run.log").write_text("code = 3\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.printed(tmp_path)
