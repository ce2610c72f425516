"""AMI library through pyibis-ami"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_lib  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "model_params_good.txt"
DT = 1e-12
UI = 500e-12


def test_library_is_built():
    # make test builds the library first, so a missing one is a failure
    assert model_lib.LIBRARY.is_file(), "run make build"


def initializer(params, impulse):
    from pyibisami.ami.model import AMIModelInitializer

    init = AMIModelInitializer({"root_name": "jerphi", "params_file": str(params), "noise": 0})
    init.sample_interval = DT
    init.bit_time = UI
    init.channel_response = list(impulse)
    return init


def test_pyibis_ami_runs_init_and_getwave():
    from pyibisami.ami.model import AMIModel

    # A 500 ps pulse of 1 V as the channel
    impulse = np.zeros(4000)
    impulse[:500] = DT / 1e-9
    model = AMIModel(str(model_lib.LIBRARY))
    model.initialize(initializer(GOOD, impulse))
    print(f"test_model_ami: {model.msg.decode()}")
    equalised = np.array(model.initOut)
    assert np.sum(equalised) == pytest.approx(np.sum(impulse), rel=0.02)
    assert np.max(equalised) > 1.5 * np.max(impulse), "the CTLE peaks the pulse's edge"

    # A pulse in a constant wave: the CTLE keeps the constant and peaks the edges
    wave = np.full(20000, -0.2)
    wave[5000:5500] = 0.2
    out, clocks, _ = model.getWave(wave, bits_per_call=len(wave) // 500)
    assert out[4000] == pytest.approx(-0.2, abs=1e-6)
    assert out[5020] > 0.25
    assert out[-1] == pytest.approx(-0.2, abs=1e-3)

    # Clock times: sampling instant less half a UI, even from CKD's rise, odd from its fall at 48%
    assert clocks[0] == pytest.approx((700 + 20 - 250) * 1e-12, abs=1e-16)
    assert clocks[1] == pytest.approx((700 + 480 + 20 - 250) * 1e-12, abs=1e-16)
    assert clocks[2] == pytest.approx((1700 + 20 - 250) * 1e-12, abs=1e-16)
    spacing = np.diff(clocks[:30])
    assert np.all(np.abs(spacing - UI) < 30e-12)


def test_pyibis_ami_garbled_and_missing_params(tmp_path):
    from pyibisami.ami.model import AMIModel

    impulse = np.zeros(100)
    impulse[0] = 1
    for params in (tmp_path / "missing.txt", ROOT / "tests" / "cases" / "model_params_garbled.txt"):
        model = AMIModel(str(model_lib.LIBRARY))
        model.initialize(initializer(params, impulse))
        assert b"jerphi AMI_Init" in model.msg
        assert not model._ami_mem_handle


def test_init_without_params_file_fails():
    import ctypes

    lib = model_lib.load()
    data = (ctypes.c_double * 10)(1.0)
    handle, out, message = ctypes.c_void_p(), ctypes.c_char_p(), ctypes.c_char_p()
    status = lib.AMI_Init(data, 10, 0, DT, UI, b"(jerphi (seed 1))", ctypes.byref(out),
                          ctypes.byref(handle), ctypes.byref(message))
    assert status == 0
    assert not handle.value
    assert b"names no params_file" in message.value


def test_missing_library_fails(tmp_path):
    with pytest.raises(model_lib.ModelError, match="make build"):
        model_lib.load(tmp_path / "libnone.so")


def test_link_through_channel_locks():
    lib = model_lib.load()
    link = model_lib.Link(lib, GOOD, "noise=0;centre_code=4")
    even, odd = link.run_loop(2000)
    sent, errors = link.bits()
    link.close()
    assert math.isnan(even[0])
    assert even[1] == pytest.approx(-4 * 31.25 / 500, abs=0.02)
    assert sent == 8 * 1999
    assert np.all(np.abs(even[1000:]) < 0.3)


def test_link_rejects_bad_options():
    lib = model_lib.load()
    with pytest.raises(model_lib.ModelError, match="unknown option"):
        model_lib.Link(lib, GOOD, "jitter=2")
