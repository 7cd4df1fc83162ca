# ----------------------------------------------------------------------------
# test_plot.py: corner names and the datasheet plots
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hoomax import plot
from hoomax.raw import RawFileError

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PNG_LIMIT     = 100_000
LOOP_INPUTS   = (-20e-6, 0.0, 20e-6)

EXTRACTED_LEAVES = """\
.subckt hoomax_bias VDD VSS IREF VBN VBNC VBP VBPC
X0 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=5.4
.ends
.subckt hoomax_input VDD VSS INP INN A B VBN VBNC VBP VBPC
X12 INP VBNC KP VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
.ends
"""

EXTRACTED_CORE = EXTRACTED_LEAVES + """\
.subckt hoomax_core VDD VSS A B IOUT VBN VBNC VBP VBPC
X0 g VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2.7
.ends
"""

SCHEMATIC_CORE = EXTRACTED_LEAVES + """\
.subckt hoomax_minmax VDD VSS A B
.ends
.subckt hoomax_core VDD VSS A B IOUT VBN VBNC VBP VBPC
xminmax VDD VSS A B hoomax_minmax
.ends
"""

SCHEMATIC_INPUT = EXTRACTED_CORE.replace("X12 INP VBNC KP", "XKCP INP VBNC KP")


def test_locked_corners_are_read():
    assert plot.corner_names() == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_wrong_corner_name_fails_clearly():
    with pytest.raises(plot.CornerError, match="no corner 'nokit'.*tt"):
        plot.check_corner("nokit")


def test_main_refuses_wrong_corner(tmp_path, capsys):
    assert plot.main(["nokit", str(tmp_path / "none.raw"), str(tmp_path / "out.png")]) == 2
    assert "no corner 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_main_refuses_missing_raw(tmp_path):
    assert plot.main(["tt", str(tmp_path / "none.raw"), str(tmp_path / "out.png")]) == 2


def test_main_checks_corner_alone():
    assert plot.main(["tt"]) == 0
    assert plot.main(["nokit"]) == 2


# ----------------------------------------------------------------------------
# Synthetic raw files
# ----------------------------------------------------------------------------

def write_raw(path, *plots):
    """An ascii raw file of (plot name, [(vector, type, values)]) plots."""
    lines = []
    for name, vectors in plots:
        complex_values = any(np.iscomplexobj(values) for _, _, values in vectors)
        points = len(vectors[0][2])
        lines += [
            "Title: synthetic",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {name}",
            f"Flags: {'complex' if complex_values else 'real'}",
            f"No. Variables: {len(vectors)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        lines += [f"\t{index}\t{vector}\t{kind}" for index, (vector, kind, _) in enumerate(vectors)]
        lines.append("Values:")
        for point in range(points):
            for index, (_, _, values) in enumerate(vectors):
                value = values[point]
                text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
                lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    path.write_text("\n".join(lines) + "\n")
    return path


def static_raw(path, vectors=("i(vo)", "i(vm)")):
    sweep = np.linspace(-20e-6, 20e-6, 81)
    columns = {"i(vo)": np.abs(sweep) + 50e-9, "i(vm)": sweep}
    return write_raw(path, ("DC transfer characteristic", [("i(i-sweep)", "current", sweep)]
                            + [(name, "current", columns[name]) for name in vectors]))


def sine_raw(path, frequency, periods, vectors=("i(vo)",)):
    time = np.linspace(0, periods / frequency, 50 * periods + 1)
    columns = {"i(vo)": np.abs(20e-6 * np.sin(2 * np.pi * frequency * time)) + 50e-9}
    return write_raw(path, ("Transient Analysis", [("time", "time", time)]
                            + [(name, "current", columns[name]) for name in vectors]))


def noise_raw(path, level, vectors=("onoise_spectrum",)):
    frequency = np.logspace(1, 6, 21)
    columns = {"onoise_spectrum": level * np.sqrt(1 + 1e3 / frequency)}
    return write_raw(path, ("Noise Spectral Density Curves", [("frequency", "frequency", frequency)]
                            + [(name, "voltage-density", columns[name]) for name in vectors]))


def synthetic_gain(frequency, index):
    return 1e3 * (index + 1) / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 3e7))


def loops_raw(path, inputs=LOOP_INPUTS, probe="i(v.xdut.xinput.vprobe)"):
    """Two AC runs for each input, set so that loop.loop_gain gives synthetic_gain."""
    frequency = np.logspace(1, 9, 81) + 0j
    drive = np.full(frequency.shape, 0.1 + 0.05j)
    plots = []
    for index, _ in enumerate(inputs):
        gain = synthetic_gain(frequency.real, index)
        plots.append(("AC Analysis", [("frequency", "frequency", frequency),
                                      ("v(xdut.xinput.rgp)", "voltage", drive)]))
        plots.append(("AC Analysis", [("frequency", "frequency", frequency),
                                      (probe, "current", drive + gain / (1 + gain))]))
    return write_raw(path, *plots)


def assert_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) < PNG_LIMIT


# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

def test_transfer_plot(tmp_path):
    png = tmp_path / "transfer.png"
    plot.plot_transfer(static_raw(tmp_path / "static.raw"), png, "tt")
    assert_png(png)


def test_transfer_plot_needs_output_current(tmp_path):
    png = tmp_path / "transfer.png"
    with pytest.raises(RawFileError, match="no vector 'i\\(vo\\)'"):
        plot.plot_transfer(static_raw(tmp_path / "static.raw", ("i(vm)",)), png, "tt")
    assert not png.exists()


@pytest.mark.parametrize("frequency, periods", [(10e3, 2), (1e6, 10)])
def test_sine_plot(tmp_path, frequency, periods):
    png = tmp_path / "sine.png"
    plot.plot_sine(sine_raw(tmp_path / "sine.raw", frequency, periods), png, "tt", frequency)
    assert_png(png)


def test_transfer_plot_refuses_a_garbled_file(tmp_path):
    path = static_raw(tmp_path / "static.raw")
    path.write_text(path.read_text().replace("Values:", "Valeus:"))
    png = tmp_path / "transfer.png"
    with pytest.raises(RawFileError, match="static.raw: line \\d+: expected 'Values:' or 'Binary:'"):
        plot.plot_transfer(path, png, "tt")
    assert not png.exists()


def test_sine_plot_needs_output_current(tmp_path):
    png = tmp_path / "sine.png"
    with pytest.raises(RawFileError, match="no vector 'i\\(vo\\)'"):
        plot.plot_sine(sine_raw(tmp_path / "sine.raw", 1e6, 10, ()), png, "tt", 1e6)
    assert not png.exists()


def test_noise_plot(tmp_path):
    runs = [("0 A", noise_raw(tmp_path / "zero.raw", 2e-12)), ("+10 uA", noise_raw(tmp_path / "ten.raw", 4e-12))]
    png = tmp_path / "noise.png"
    plot.plot_noise(runs, png, "tt")
    assert_png(png)


def test_noise_plot_needs_spectrum(tmp_path):
    runs = [("0 A", noise_raw(tmp_path / "zero.raw", 2e-12)), ("+10 uA", noise_raw(tmp_path / "ten.raw", 4e-12, ()))]
    png = tmp_path / "noise.png"
    with pytest.raises(RawFileError, match="ten.raw.*no vector 'onoise_spectrum'"):
        plot.plot_noise(runs, png, "tt")
    assert not png.exists()


def test_loop_gain_takes_the_runs_of_its_input(tmp_path):
    frequency, gain = plot.loop_gain_at(loops_raw(tmp_path / "loops.raw"), LOOP_INPUTS, 0.0)
    assert np.allclose(gain, synthetic_gain(frequency, 1), rtol=1e-9, atol=0)


def test_loop_gain_plot(tmp_path):
    loops = [(name, loops_raw(tmp_path / f"loops_{name}.raw"), LOOP_INPUTS) for name in ("wilson", "rgp", "rgn")]
    png = tmp_path / "loop_gain.png"
    plot.plot_loop_gain(loops, png, "tt")
    assert_png(png)


def test_loop_gain_plot_needs_probe_current(tmp_path):
    loops = [("rgp", loops_raw(tmp_path / "loops_rgp.raw", probe="v(xdut.xinput.rgp)"), LOOP_INPUTS)]
    png = tmp_path / "loop_gain.png"
    with pytest.raises(RawFileError, match="no single probe-current vector"):
        plot.plot_loop_gain(loops, png, "tt")
    assert not png.exists()


def test_loop_gain_refuses_a_short_file(tmp_path):
    path = loops_raw(tmp_path / "loops_rgp.raw", inputs=(0.0,))
    with pytest.raises(RawFileError, match="2 plots, the loops bench writes 2 for each of 3 inputs"):
        plot.loop_gain_at(path, LOOP_INPUTS, 0.0)


# ----------------------------------------------------------------------------
# Run folders and command line
# ----------------------------------------------------------------------------

def test_schematic_core_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    with pytest.raises(plot.PlotError, match="hoomax_core is the schematic"):
        plot.check_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text(EXTRACTED_CORE)
    plot.check_extracted(tmp_path)


def test_schematic_input_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_INPUT)
    with pytest.raises(plot.PlotError, match="hoomax_input holds the schematic device xkcp"):
        plot.check_extracted(tmp_path)


def test_missing_leaf_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CORE.replace("hoomax_bias", "other_bias"))
    with pytest.raises(plot.PlotError, match="hoomax_bias"):
        plot.check_extracted(tmp_path)


def test_main_writes_every_datasheet_plot(tmp_path):
    runs = tmp_path / "spec"
    for bench in ("static", "sine", "noise", "loops"):
        (runs / bench / "tt").mkdir(parents=True)
        (runs / bench / "tt" / "cells.spice").write_text(EXTRACTED_CORE)
    static_raw(runs / "static" / "tt" / "static.raw")
    sine_raw(runs / "sine" / "tt" / "sine_10k.raw", 10e3, 2)
    sine_raw(runs / "sine" / "tt" / "sine_1m.raw", 1e6, 10)
    noise_raw(runs / "noise" / "tt" / "noise_zero.raw", 2e-12)
    noise_raw(runs / "noise" / "tt" / "noise_10u.raw", 4e-12)
    for name, inputs in plot.loop_inputs().items():
        loops_raw(runs / "loops" / "tt" / f"loops_{name}.raw", inputs)

    into = tmp_path / "doc"
    into.mkdir()
    assert plot.main(["tt", "--runs", str(runs), "--into", str(into)]) == 0
    for name in ("transfer", "sine_10k", "sine_1m", "noise", "loop_gain"):
        assert_png(into / f"{name}.png")


def test_main_refuses_missing_runs(tmp_path, capsys):
    assert plot.main(["tt", "--runs", str(tmp_path / "spec"), "--into", str(tmp_path)]) == 2
    assert "cells.spice: cannot be read" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
