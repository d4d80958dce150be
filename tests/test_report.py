"""Tables report tests."""

from athwartflash.tables import report


def test_report_fails_without_tables(tmp_path, capsys):
    status = report.main(["--root", str(tmp_path / "absent"), "--out", str(tmp_path / "plots")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "no table" in error or "matplotlib" in error
    assert not list((tmp_path / "plots").glob("*.png"))
