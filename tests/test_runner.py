"""Bench runner checks."""

import pytest

from athwartflash.benches import runner


def test_header_follows_the_title(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".subckt flash_slice\n.ends\n")
    calls = []

    def fake_run(command, cwd, **options):
        calls.append(command)
        raise runner.subprocess.TimeoutExpired(command, 1)

    monkeypatch.setattr(runner.subprocess, "run", fake_run)
    with pytest.raises(runner.RunError, match="ran past"):
        runner.run_decision(netlist, tmp_path / "run", "ss", "wcs", 1.08, -40, 2)
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[0].startswith("* decision time of flash_slice at the taps of slice 2")
    assert lines[1:6] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                          f".include {netlist.resolve()}", ".param vdd=1.08", ".temp -40"]
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert calls == [["ngspice", "-b", "deck.sp"]]


@pytest.mark.parametrize("process, resistors, message", [
    ("nokit", "typ", "unknown process corner"),
    ("tt", "worst", "unknown resistor corner"),
])
def test_unknown_corner_fails(tmp_path, process, resistors, message):
    with pytest.raises(runner.RunError, match=message):
        runner.run_decision(tmp_path / "none.spice", tmp_path / "run", process, resistors)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(runner.RunError, match="no netlist"):
        runner.run_decision(tmp_path / "none.spice", tmp_path / "run")


def test_failed_simulation_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("")
    monkeypatch.setattr(runner.subprocess, "run", lambda *a, **k: runner.subprocess.CompletedProcess(a, 1))
    with pytest.raises(runner.RunError, match="failed with code 1"):
        runner.run_decision(netlist, tmp_path / "run")


def test_command_line_reports_failure(tmp_path, capsys):
    assert runner.main(["decision", "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
