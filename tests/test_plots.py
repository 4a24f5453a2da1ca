"""Tests of the datasheet curves' readers and drawings (tools/plots.py), on small files."""
import os
import sys

import matplotlib.image
import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def wrdata(folder, name, scale, *vectors):
    """A file laid out as ngspice's wrdata writes real vectors: scale and value for each."""
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    path = os.path.join(folder, name)
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")
    return path


def png_size(path):
    height, width = matplotlib.image.imread(path).shape[:2]
    return width, height


# readers

def test_known_file_reads_back(tmp_path):
    rows = [(k * 1e-6, 3.0 + 0.01 * k, 1.8 - 0.001 * k) for k in range(12)]
    text = "".join(f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e} \n" for t, a, b in rows)
    t, (vin, vout) = plots.read_vectors(write(tmp_path, "line.txt", text), 2)
    assert t.size == 12 and t[5] == pytest.approx(5e-6)
    assert vin[11] == pytest.approx(3.11)
    assert vout[0] == pytest.approx(1.8) and vout[11] == pytest.approx(1.789)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_vectors(str(tmp_path / "psrr.txt"), 1)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_noise(str(tmp_path / "noise.txt"))
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_loop_gain(str(tmp_path / "lg.txt"))


def test_garbled_file_fails(tmp_path):
    good = "".join(f" {k:.1f}  {k * 2:.1f} \n" for k in range(1, 13))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_vectors(write(tmp_path, "a.txt", good.replace("12.0", "x12")), 1)
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_vectors(write(tmp_path, "b.txt", good), 2)
    with pytest.raises(plots.PlotError, match="empty"):
        plots.read_vectors(write(tmp_path, "c.txt", ""), 1)
    with pytest.raises(plots.PlotError, match="rows"):
        plots.read_vectors(write(tmp_path, "c.txt", "".join(good.splitlines(True)[:3])), 1)
    with pytest.raises(plots.PlotError, match="non-finite"):
        plots.read_vectors(write(tmp_path, "d.txt", good.replace("24.0", "nan")), 1)
    with pytest.raises(plots.PlotError, match="rise"):
        plots.read_vectors(write(tmp_path, "e.txt", good.replace(" 3.0 ", " 1.0 ")), 1)


def test_scales_must_agree(tmp_path):
    t = np.linspace(0, 1e-5, 20)
    path = wrdata(tmp_path, "load_step.txt", t, np.ones(20), np.ones(20))
    data = np.loadtxt(path)
    data[7, 2] += 1e-9
    np.savetxt(path, data)
    with pytest.raises(plots.PlotError, match="scale column 3"):
        plots.read_vectors(path, 2)


def test_noise_file(tmp_path):
    f = np.logspace(1, 5, 12)
    body = "".join(f"{x:.6e} {4e-16 / x:.6e} {5e-16 / x:.6e}\n" for x in f)
    path = write(tmp_path, "noise.txt", "# f_hz model_v2_per_hz sim_v2_per_hz\n" + body)
    freq, model, simulated = plots.read_noise(path)
    assert freq[0] == pytest.approx(10) and model[0] == pytest.approx(4e-17)
    assert simulated[-1] == pytest.approx(5e-21)
    with pytest.raises(plots.PlotError, match="'#'"):
        plots.read_noise(write(tmp_path, "bare.txt", body))
    negative = body.replace(f"{5e-16 / f[3]:.6e}", f"{-5e-16 / f[3]:.6e}")
    with pytest.raises(plots.PlotError, match="positive"):
        plots.read_noise(write(tmp_path, "neg.txt", "# f\n" + negative))


def test_garbled_loop_gain(tmp_path):
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_loop_gain(write(tmp_path, "lg.txt", "1 2 3\n4 5 6\n"))


def test_run_folder_follows_signoff():
    at = {"iload": "1e-4", "cload": "4e-10"}
    folder = plots.run_folder("build/plots/stability", "stability", at)
    assert folder == "build/plots/stability/spec/stability/tt_cload_4e-10_iload_0.0001"
    assert plots.run_folder("out", "modes", {"tramp": "2e-5"}).endswith("modes/tt_tramp_2e-05")


# drawings from synthetic runs

def named(tmp_path, name, columns, t, *values):
    rows = "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in zip(t, *values))
    return write(tmp_path, name, " ".join(["time"] + columns) + "\n" + rows)


def test_named_table_reads_back_and_checks_its_names(tmp_path):
    t = np.linspace(0, 1e-5, 12)
    path = named(tmp_path, "line.txt", ["vin_10u", "vout_10u"], t, 2.3 + t * 1e5, 1.8 - t)
    time, (vin, vout) = plots.read_named(path, ["vin_10u", "vout_10u"])
    assert time[-1] == pytest.approx(1e-5) and vin[-1] == pytest.approx(3.3)
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_named(path, ["vout_10u", "vin_10u"])
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_named(str(tmp_path / "none.txt"), ["vin_10u"])
    bad = write(tmp_path, "bad.txt", "time vin_10u\n1 2\nx y\n")
    with pytest.raises(plots.PlotError):
        plots.read_named(bad, ["vin_10u"])


def test_line_and_load_step_draw(tmp_path):
    t = np.linspace(0, 200e-6, 401)
    vin = np.interp(t, [0, 50e-6, 60e-6, 150e-6, 160e-6], [2.3, 2.3, 3.6, 3.6, 2.3])
    vout = 1.8 + 0.02 * np.exp(-((t - 55e-6) / 5e-6) ** 2)
    load = np.interp(t, [0, 50e-6, 60e-6, 150e-6, 160e-6], [0.5e-3, 0.5e-3, 5e-3, 5e-3, 0.5e-3])
    named(tmp_path, "line.txt", ["vin_10u", "vout_10u", "vin_1u", "vout_1u"], t,
          vin, vout, vin, vout)
    named(tmp_path, "load_step.txt", ["vout_10u", "iload_10u", "vout_100n", "iload_100n"], t,
          vout, load, vout, load)
    runs = [({}, str(tmp_path))]
    plots.draw_line(runs, str(tmp_path / "line.png"))
    plots.draw_load_step(runs, str(tmp_path / "load_step.png"))
    assert png_size(tmp_path / "line.png") == (640, 400)
    assert png_size(tmp_path / "load_step.png") == (640, 400)


def test_noise_draws(tmp_path):
    f = np.logspace(1, 6, 51)
    model = (100e-9) ** 2 * (1 + 1e3 / f)
    simulated = 1.1 * model
    body = "".join(f"{a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in zip(f, model, simulated))
    write(tmp_path, "noise.txt", "# f_hz model_v2_per_hz sim_v2_per_hz\n" + body)
    plots.draw_noise([({}, str(tmp_path))], str(tmp_path / "noise.png"))
    assert png_size(tmp_path / "noise.png") == (640, 400)


def test_no_png_from_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.draw_line([({}, str(tmp_path))], str(tmp_path / "line.png"))
    assert not (tmp_path / "line.png").exists()
