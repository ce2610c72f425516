"""Training of the logic on the model in the lane's timing"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import model_train  # noqa: E402
from model_train import TrainError  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "model_params_good.txt"
IMPULSE = ROOT / "tests" / "cases" / "model_impulse_good.txt"
LINEAR = 700 + 31.25 * np.arange(32)


def test_table_delay_interpolates_and_wraps():
    assert model_train.table_delay(LINEAR, 2.5) == pytest.approx(778.125)
    assert model_train.table_delay(LINEAR, 31.5) == pytest.approx(700 + 31.5 * 31.25)
    assert model_train.table_delay(LINEAR, 33.0) == pytest.approx(731.25)


def test_centre_code_known_answer():
    # 700 + 31.25 c + 20 - 5168 + 25 must be a whole number of UIs: c = 13.536
    assert model_train.centre_code(LINEAR, 20.0, 5168.0) == pytest.approx(13.536, abs=2e-3)


def test_centre_code_follows_the_eye():
    print("a later eye needs a later code, an earlier eye an earlier one")
    base = model_train.centre_code(LINEAR, 20.0, 5168.0)
    assert model_train.centre_code(LINEAR, 20.0, 5168.0 + 31.25) == pytest.approx(base + 1, abs=2e-3)
    assert model_train.centre_code(LINEAR, 20.0, 5168.0 - 62.5) == pytest.approx(base - 2, abs=2e-3)
    assert model_train.centre_code(LINEAR, 51.25, 5168.0) == pytest.approx(base - 1, abs=2e-3)


def test_centre_code_without_a_fit_fails():
    table = LINEAR.copy()
    table[:] = 700.0
    with pytest.raises(TrainError, match="no code"):
        model_train.centre_code(table, 20.0, 5495.0)


@pytest.mark.parametrize("settled, expected", [(30, 30), (14, 30), (7, 7), (23, 7), (9, 25), (25, 25),
                                               (0, 0), (16, 0)])
def test_nearer_code_in_both_orders(settled, expected):
    assert model_train.nearer_code(settled) == expected


def test_parse_training_garbled_or_missing_fails():
    with pytest.raises(TrainError, match="settled_code"):
        model_train.parse_training((ROOT / "tests" / "cases" / "model_train_garbled.txt").read_text())
    with pytest.raises(TrainError, match="lock_ui_from_16"):
        model_train.parse_training("lock_ui_from_0 = 1\nlock_ui_from_8 = 1\nlock_ui_from_24 = 1\n"
                                   "lock_ui_worst = 1\nsettled_code = 3\n")


def test_read_trace_garbled_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# start update ui code phase_codes phase_error_ui\n0 0 0 0 0.5 -0.4\n0 1 8 x 0.5 -0.4\n")
    with pytest.raises(TrainError, match="six numbers"):
        model_train.read_trace(path)


def test_missing_delay_fails(tmp_path):
    text = "".join(line + "\n" for line in GOOD.read_text().splitlines() if not line.startswith("delay_c17"))
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(TrainError, match="delay_c17_ps"):
        model_train.delay_table(model_train.read_values(path), path)


def run_script(tmp_path, *extra):
    return subprocess.run([sys.executable, str(SCRIPTS / "model_train.py"), "--params", str(GOOD),
                           "--impulse", str(IMPULSE), "--dir", str(tmp_path), *extra],
                          capture_output=True, text=True)


def test_training_on_the_rtl(tmp_path):
    print("training the RTL on the test parameters")
    result = run_script(tmp_path, "--updates", "1500", "--plot", str(tmp_path / "training.png"))
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    settled, lane, centre = figures["settled_code"], figures["lane_code"], figures["centre_code"]
    assert lane in (settled, (settled + 16) % 32)
    assert min(lane, 32 - lane) <= 8
    # The loop settles within two codes of the eye centre, or of its twin sixteen on
    distance = min(abs((settled - centre) % 16), 16 - abs((settled - centre) % 16))
    assert distance <= 2
    assert 0 <= figures["lock_ui"] <= 2000
    assert (tmp_path / "training.png").stat().st_size > 1000


def test_missing_impulse_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "model_train.py"), "--params", str(GOOD),
                             "--impulse", str(tmp_path / "absent.txt"), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.txt: no such file" in result.stderr
    assert " = " not in result.stdout
