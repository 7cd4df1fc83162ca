# ----------------------------------------------------------------------------
# test_command_main.py: entry of the command benches
# ----------------------------------------------------------------------------

import pytest

from hoomax import bench
from hoomax.measure import MeasureError


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_lines_are_printed(signoff_env, capsys):
    seen = []

    def body(folder, header, netlist_file):
        seen.append((folder, header.name, netlist_file.name))
        return ["a_v = 1", "b_v = 2"]

    assert bench.command_main("made", body) == 0
    assert capsys.readouterr().out == "a_v = 1\nb_v = 2\n"
    assert seen == [(signoff_env, "header.spice", "cells.spice")]


@pytest.mark.parametrize("error", [MeasureError("no settled stretch"), bench.BenchError("ngspice exited with 1")])
def test_failure_prints_no_figure(signoff_env, capsys, error):
    def body(folder, header, netlist_file):
        raise error

    assert bench.command_main("made", body) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"made: {error}\n"


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(KeyError):
        bench.command_main("made", lambda *arguments: [])
