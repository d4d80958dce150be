"""Bench runner checks."""

import pytest

from athwartflash import spice
from athwartflash.benches import runner


def test_header_follows_the_title(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".subckt flash_slice\n.ends\n")
    calls = []

    def fake_run(command, cwd, **options):
        calls.append(command)
        raise spice.subprocess.TimeoutExpired(command, 1)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    with pytest.raises(spice.RunError, match="ran past"):
        runner.run_decision(netlist, tmp_path / "run", "ss", "wcs", 1.08, -40, 2)
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[0].startswith("* decision time of flash_slice at the taps of slice 2")
    assert lines[1:7] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerDIO.lib dio_ss",
                          f".include {netlist.resolve()}", ".param vdd=1.08", ".temp -40"]
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert calls == [["ngspice", "-b", "deck.sp"]]


@pytest.mark.parametrize("process, diodes", [("tt", "dio_tt"), ("ss", "dio_ss"), ("ff", "dio_ff"),
                                             ("sf", "dio_tt"), ("fs", "dio_tt")])
def test_diode_corner_follows_the_process(process, diodes):
    # the kit's diode library has typical, slow and fast sections only
    lines = spice.header(process, "typ", 1.2, 27, None)
    assert [line for line in lines if "cornerDIO" in line] == [f".lib cornerDIO.lib {diodes}"]


@pytest.mark.parametrize("process, resistors, message", [
    ("nokit", "typ", "unknown process corner"),
    ("tt", "worst", "unknown resistor corner"),
])
def test_unknown_corner_fails(tmp_path, process, resistors, message):
    with pytest.raises(spice.RunError, match=message):
        runner.run_decision(tmp_path / "none.spice", tmp_path / "run", process, resistors)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.RunError, match="no netlist"):
        runner.run_decision(tmp_path / "none.spice", tmp_path / "run")


def test_failed_simulation_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("")
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: spice.subprocess.CompletedProcess(a, 1))
    with pytest.raises(spice.RunError, match="failed with code 1"):
        runner.run_decision(netlist, tmp_path / "run")


def test_command_line_reports_failure(tmp_path, capsys):
    assert runner.main(["decision", "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_seed_selects_mismatch(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".subckt flash_slice\n.ends\n")
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: spice.subprocess.CompletedProcess(a, 0))
    with pytest.raises(runner.MeasureError, match="no waveform file"):
        runner.run_threshold(netlist, tmp_path / "run", "tt", "typ", 1.2, 27, 1, seed=7)
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[0].startswith("* threshold pair of flash_slice at the taps of slice 1")
    assert lines[1:4] == [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
                          ".lib cornerDIO.lib dio_tt"]
    assert ".option seed=7" in lines


@pytest.mark.parametrize("seed", [0, -3, 1.5, True], ids=["zero", "negative", "fraction", "bool"])
def test_bad_seed_fails(tmp_path, seed):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("")
    with pytest.raises(spice.RunError, match="seed must be"):
        runner.run_threshold(netlist, tmp_path / "run", seed=seed)


def test_deck_without_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: spice.subprocess.CompletedProcess(a, 0))
    spice.run_deck("* kit devices only\n.end\n", tmp_path / "run", None)
    text = (tmp_path / "run" / "deck.sp").read_text()
    assert ".include" not in text, text


def test_decision_refuses_a_seed(tmp_path, capsys):
    status = runner.main(["decision", "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path), "--seed", "3"])
    assert status == 1
    assert "without mismatch" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    "nodir/x.txt: No such file or directory",
    "Warning from checkvalid: vector nonexist is not available or has zero length.",
    "Error: no such vector v(nonexist)",
], ids=["wrdata", "checkvalid", "error"])
def test_failed_control_command_fails(tmp_path, monkeypatch, line):
    def fake_run(command, cwd, stdout, **options):
        stdout.write(f"Circuit: * bench\n{line}\nNote: Simulation executed from .control section\n")
        return spice.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    with pytest.raises(spice.RunError, match="ngspice reported"):
        spice.run_deck("* bench\n.end\n", tmp_path / "run", None)


def test_clean_log_passes(tmp_path, monkeypatch):
    def fake_run(command, cwd, stdout, **options):
        stdout.write("Circuit: * bench\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        return spice.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    log = spice.run_deck("* bench\n.end\n", tmp_path / "run", None)
    assert log.is_file()


LINE = "slice_current       =  2.183701e-05 from=  1.150000e-08 to=  1.200000e-08"
PATTERN = r"^slice_current\s*=\s*(\S+)"


def test_printed_number_reads_one_meas_line():
    assert spice.printed_number(f"header\n{LINE}\nNote: done\n", PATTERN, "slice current") == 2.183701e-05


@pytest.mark.parametrize("text, message", [
    ("Note: done\n", "expected one slice current, found 0"),
    (f"{LINE}\n{LINE}\n", "expected one slice current, found 2"),
    (LINE.replace("2.183701e-05", "failed"), "slice current is 'failed'"),
    (LINE.replace("2.183701e-05", "nan"), "slice current is nan"),
    (LINE.replace("2.183701e-05", "-inf"), "slice current is -inf"),
    (f"  {LINE}\n", "found 0"),
], ids=["absent", "doubled", "word", "nan", "inf", "indented"])
def test_printed_number_refuses_a_bad_log(text, message):
    with pytest.raises(ValueError, match=message.replace("(", r"\(")):
        spice.printed_number(text, PATTERN, "slice current")
