# ----------------------------------------------------------------------------
# test_linearity.py: model sweep from fitted parameter files
# ----------------------------------------------------------------------------

import dataclasses
import json
import math

import pytest

from hoomax import linearity, model


def write_parameters(path, channel, corner="tt"):
    table = {
        "corner": corner,
        "input":  dataclasses.asdict(channel.input),
        "core":   dataclasses.asdict(channel.core),
        "load":   dataclasses.asdict(channel.load),
    }
    path.write_text(json.dumps(table))
    return path


def test_ideal_parameters_give_no_error(tmp_path):
    path = write_parameters(tmp_path / "p.json", model.ideal_channel())
    x, error = linearity.sweep(linearity.load_channel(path, "tt"))
    assert x.size == 4001
    assert abs(error).max() < 1e-15


@pytest.mark.parametrize("g_pos, g_neg", [(1.02, 1.0), (1.0, 1.02)])
def test_crossover_ratio_of_a_known_bend(g_pos, g_neg):
    # 20 nA of crossover over 1 uA adds 0.1 (e^-0.2 - e^-0.4) to the gain from 0.2 to 0.4 uA
    channel = model.with_core(model.ideal_channel(), g_pos=g_pos, g_neg=g_neg,
                              crossover_depth=20e-9, crossover_width=1e-6)
    bend = 0.1 * (math.exp(-0.2) - math.exp(-0.4))
    tail = 2e-3 * (math.exp(-10) - math.exp(-20))
    ratios = linearity.crossover_ratios(channel)
    assert ratios["positive"] == pytest.approx((g_pos + bend) / (g_pos + tail), rel=1e-9)
    assert ratios["negative"] == pytest.approx((g_neg + bend) / (g_neg + tail), rel=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="cannot be read"):
        linearity.load_channel(tmp_path / "none.json", "tt")


def test_wrong_corner_fails(tmp_path):
    path = write_parameters(tmp_path / "p.json", model.ideal_channel(), corner="ff_hot")
    with pytest.raises(linearity.LinearityError, match="not 'tt'"):
        linearity.load_channel(path, "tt")


def test_incomplete_parameters_fail(tmp_path):
    path = write_parameters(tmp_path / "p.json", model.ideal_channel())
    table = json.loads(path.read_text())
    del table["core"]["g_neg"]
    path.write_text(json.dumps(table))
    with pytest.raises(linearity.LinearityError, match="incomplete"):
        linearity.load_channel(path, "tt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"corner": "tt", "input": ')
    with pytest.raises(linearity.LinearityError, match="not JSON"):
        linearity.load_channel(path, "tt")


def test_missing_corner_run_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    folder = runs / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    write_parameters(folder / linearity.PARAMETERS, model.ideal_channel())
    code = linearity.main([str(runs), str(tmp_path / "l.png"), str(tmp_path / "l.txt")])
    assert code == 2
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "l.png").exists()
