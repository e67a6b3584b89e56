import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_measure import F0, sine, write_waves  # noqa: E402

import measure  # noqa: E402


def write_noise(directory, total, tank, frequency=F0):
    lines = [" frequency         total_v           tank_v           ",
             f" {frequency: .10e} {total: .10e} {tank: .10e} "]
    (directory / "noise.txt").write_text("\n".join(lines) + "\n")


def leeson(directory, capsys, ldiff="300e-12", quality="15", temp="26.85"):
    code = measure.main(["noise", "--dir", str(directory), "--ldiff", ldiff, "--q", quality, "--temp", temp])
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


# known answer: 0.4 V per side, F = 9, 300 K, 300 pH at Q 15 gives -108.91 dBc/Hz at 12.06 GHz;
# twice the swing is 6.02 dB quieter, twice the noise voltage 6.02 dB louder
@pytest.mark.parametrize("swing, total, factor, core", [
    (0.8, 3e-9, 9.0, -108.91),
    (1.6, 3e-9, 9.0, -108.91 - 6.02),
    (0.8, 6e-9, 36.0, -108.91 + 6.02),
])
def test_leeson_known_answer(tmp_path, capsys, swing, total, factor, core):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(swing, F0)})
    write_noise(tmp_path, total, 1e-9)
    code, figures, _ = leeson(tmp_path, capsys)
    assert code == 0
    assert figures["noise_factor"] == pytest.approx(factor, rel=1e-6)
    assert figures["core_pn_1mhz_dbc"] == pytest.approx(core, abs=0.05)
    assert figures["pn_1mhz_dbc"] == pytest.approx(core + 6.02, abs=0.05)


def test_leeson_needs_noise_file(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    code, figures, error = leeson(tmp_path, capsys)
    assert code == 2 and not figures
    assert "noise.txt: no such file" in error


def test_leeson_tank_above_total_fails(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    write_noise(tmp_path, 1e-9, 3e-9)
    code, figures, error = leeson(tmp_path, capsys)
    assert code == 2 and not figures
    assert "total noise 1e-09 against tank noise 3e-09" in error


def test_leeson_garbled_noise_fails(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    (tmp_path / "noise.txt").write_text(" frequency total_v tank_v\n 1.2e10 3e-9 x1e-9\n")
    code, figures, error = leeson(tmp_path, capsys)
    assert code == 2 and not figures
    assert "noise.txt:2: not a number" in error


def test_leeson_needs_tank_parameters(tmp_path, capsys):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    write_noise(tmp_path, 3e-9, 1e-9)
    code = measure.main(["noise", "--dir", str(tmp_path), "--q", "15", "--temp", "27"])
    captured = capsys.readouterr()
    assert code == 2 and not captured.out
    assert "either --tank or both --ldiff and --q are needed" in captured.err


@pytest.mark.parametrize("ldiff, quality", [("0", "15"), ("300e-12", "-15")])
def test_leeson_tank_must_be_positive(tmp_path, capsys, ldiff, quality):
    write_waves(tmp_path / "wave_wide.txt", {"vdiff": sine(0.8, F0)})
    write_noise(tmp_path, 3e-9, 1e-9)
    code, figures, error = leeson(tmp_path, capsys, ldiff=ldiff, quality=quality)
    assert code == 2 and not figures
    assert "tank inductance, quality and temperature must be positive" in error
