"""IBIS-AMI kit through pyibis-ami"""

import ctypes
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import ami_check  # noqa: E402
import ibis  # noqa: E402
import model_lib  # noqa: E402

DT = 1e-12
UI = 500e-12
PADS = {"tt": (100.0, 280.0, 0.80), "ss": (110.0, 300.0, 0.76), "ff": (90.0, 260.0, 0.84)}
SUPPLIES = {"tt": 1.2, "ss": 1.14, "ff": 1.26}


def params_for(corner, folder):
    """The tt case as is; the idealised test parameters relabelled for the other corners."""
    if corner == "tt":
        return CASES / "ibis_params_tt.txt"
    path = Path(folder) / f"model_params_{corner}.txt"
    text = (CASES / "model_params_good.txt").read_text().replace("corner = test", f"corner = {corner}")
    path.write_text(text)
    return path


def pad_log(folder, corner, r_ohm, c_ff, bias_v):
    text = (CASES / f"ibis_pad_{corner}.log").read_text()
    r_old, c_old, bias_old = PADS[corner]
    text = text.replace(f"r_term_diff_ohm     =  {r_old:.1f}", f"r_term_diff_ohm     =  {r_ohm}")
    text = text.replace(f"c_comp_ff = {c_old:.1f}", f"c_comp_ff = {c_ff}")
    text = text.replace(f"pad_bias_v = {bias_old:.4f}", f"pad_bias_v = {bias_v}")
    path = Path(folder) / f"pad_{corner}.log"
    path.write_text(text)
    return path


def write_kit(folder, pads=None, params=None, corners=CASES / "ibis_corners.toml"):
    pads = pads or {corner: CASES / f"ibis_pad_{corner}.log" for corner in ibis.CORNERS}
    params = params or {corner: params_for(corner, folder) for corner in ibis.CORNERS}
    argv = [f"--pad={corner}={path}" for corner, path in pads.items()]
    argv += [f"--params={corner}={path}" for corner, path in params.items()]
    argv += ["--library", str(model_lib.LIBRARY), "--corners", str(corners), "--out", str(Path(folder) / "kit")]
    return ibis.main(argv), Path(folder) / "kit"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    assert model_lib.LIBRARY.is_file(), "run make model-lib"
    status, folder = write_kit(tmp_path_factory.mktemp("ibis"))
    assert status == 0
    return folder


def parse_ibs(folder):
    from pyibisami.ibis.parser import parse_ibis_file

    message, content = parse_ibis_file((folder / ibis.IBS_NAME).read_text())
    assert message == "Success!", message
    return content


def configurator(folder):
    from pyibisami.ami.configurator import AMIParamConfigurator

    return AMIParamConfigurator((folder / ibis.AMI_NAME).read_text())


def test_ibs_parses_with_pins_capacitance_and_executable(kit):
    content = parse_ibs(kit)
    print(f"test_ibis: parsed {ibis.IBS_NAME}")
    assert content["warnings"] == []
    assert content["file_name"] == ibis.IBS_NAME
    pins = content["components"]["jerphi"].pins
    assert pins == {"1(rxp)": ("jerphi_rx", {}), "2(rxn)": ("jerphi_rx", {})}
    model = content["models"]["jerphi_rx"]
    assert model.mtype == "Input"
    assert model.ccomp == pytest.approx([280e-15, 260e-15, 300e-15])
    assert model.vrange == pytest.approx([1.2, 1.14, 1.26])
    assert (model.dll_file, model.ami_file) == (ibis.LIBRARY_NAME, ibis.AMI_NAME)

    # Half the differential termination per pad, at the pads' own bias
    assert model.zin == pytest.approx(50.0, rel=1e-3)
    assert "[Diff Pin]" in (kit / ibis.IBS_NAME).read_text()
    assert {path.name for path in kit.iterdir()} == {
        ibis.IBS_NAME, ibis.AMI_NAME, ibis.LIBRARY_NAME, "params_tt.txt", "params_ss.txt", "params_ff.txt"}


def test_clamp_tables_hold_the_termination_at_every_corner(kit):
    iv = parse_ibs(kit)["models"]["jerphi_rx"].iv_data
    ground, power = iv.curves["gnd_clamp"], iv.curves["power_clamp"]
    for column, corner in zip(("typ", "min", "max"), ibis.CORNERS):
        r_diff, _, bias = PADS[corner]
        vdd = SUPPLIES[corner]

        def current(pin_v):
            return (np.interp(pin_v, ground.v, ground.current(column))
                    + np.interp(vdd - pin_v, power.v, power.current(column)))

        # No current at the bias, and half the differential resistance about it, drawn into the pin above it
        assert current(bias) == pytest.approx(0.0, abs=1e-7)
        assert current(bias + 0.1) == pytest.approx(0.1 / (r_diff / 2), rel=1e-6)
        assert current(bias - 0.1) == pytest.approx(-0.1 / (r_diff / 2), rel=1e-6)


@pytest.mark.parametrize("capacitances", [(280.0, 300.0, 260.0), (280.0, 260.0, 300.0)])
def test_c_comp_min_and_max_are_the_smallest_and_largest(tmp_path, capacitances):
    pads = {corner: pad_log(tmp_path, corner, PADS[corner][0], c_ff, PADS[corner][2])
            for corner, c_ff in zip(ibis.CORNERS, capacitances)}
    status, folder = write_kit(tmp_path, pads=pads)
    assert status == 0
    model = parse_ibs(folder)["models"]["jerphi_rx"]
    assert model.ccomp == pytest.approx([280e-15, 260e-15, 300e-15])


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    # Missing pad log
    pads = {corner: CASES / f"ibis_pad_{corner}.log" for corner in ibis.CORNERS}
    status, _ = write_kit(tmp_path, pads={**pads, "ss": tmp_path / "none.log"})
    assert status == 1 and "none.log: no such file" in capsys.readouterr().err

    # A pad log without C_comp, and one with it twice
    text = (CASES / "ibis_pad_ss.log").read_text()
    for name, garbled in (("no_c.log", text.replace("c_comp_ff = 300.0\n", "")),
                          ("two_c.log", text + "c_comp_ff = 310.0\n")):
        (tmp_path / name).write_text(garbled)
        status, _ = write_kit(tmp_path, pads={**pads, "ss": tmp_path / name})
        assert status == 1 and "c_comp_ff" in capsys.readouterr().err

    # A pad bias above the supply
    status, _ = write_kit(tmp_path, pads={**pads, "ff": pad_log(tmp_path, "ff", 90.0, 260.0, 1.5)})
    assert status == 1 and "outside the supply" in capsys.readouterr().err

    # A parameter file of another corner
    params = {corner: params_for(corner, tmp_path) for corner in ibis.CORNERS}
    status, _ = write_kit(tmp_path, params={**params, "ff": params["ss"]})
    assert status == 1 and "corner ss, expected ff" in capsys.readouterr().err

    # A corner table without ff, and a corner left out
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    status, _ = write_kit(tmp_path, corners=tmp_path / "corners.toml")
    assert status == 1 and "no corner ss" in capsys.readouterr().err
    status, _ = write_kit(tmp_path, pads={"tt": pads["tt"], "ss": pads["ss"]})
    assert status == 1 and "no file for ff" in capsys.readouterr().err


def test_ami_file_parses_and_the_corner_follows_the_simulation(kit):
    config = configurator(kit)
    print(f"test_ibis: parsed {ibis.AMI_NAME}")
    assert config.ami_parsing_errors == []
    reserved = config.info_ami_params
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    for simulation, corner in (("typ", "tt"), ("min", "ss"), ("max", "ff")):
        config.sim_corner = simulation
        values = config.input_ami_params
        assert values["corner"] == corner
        assert values["params_file"] == ""


def test_garbled_ami_file_fails(kit):
    text = (kit / ibis.AMI_NAME).read_text()
    with pytest.raises(RuntimeError):
        configurator_of_text(text.replace("(GetWave_Exists", "(GetWave_Missing"))
    with pytest.raises(RuntimeError):
        configurator_of_text(text[:len(text) // 2])


def configurator_of_text(text):
    from pyibisami.ami.configurator import AMIParamConfigurator

    return AMIParamConfigurator(text)


def test_kit_library_runs_init_and_getwave_at_the_slow_corner(kit):
    from pyibisami.ami.model import AMIModel

    config = configurator(kit)
    config.sim_corner = "min"
    impulse = np.zeros(4000)
    impulse[:500] = DT / 1e-9
    model = AMIModel(str(kit / ibis.LIBRARY_NAME))
    model.initialize(config.get_init(UI, DT, impulse, {**config.input_ami_params, "noise": 0}))
    message = model.msg.decode()
    print(f"test_ibis: {message}")
    assert model._ami_mem_handle
    assert message.endswith(f"corner ss from {kit / 'params_ss.txt'}")

    # The test parameters' CTLE has unit gain at DC, and code 0 samples 720 ps after time zero
    wave = np.full(20000, -0.2)
    out, clocks, _ = model.getWave(wave, bits_per_call=len(wave) // 500)
    assert out[-1] == pytest.approx(-0.2, abs=1e-3)
    assert clocks[0] == pytest.approx((700 + 20 - 250) * 1e-12, abs=1e-16)
    assert np.all(np.diff(clocks[:30]) > 0)


def init_status(library, text):
    lib = ctypes.CDLL(str(library))
    lib.AMI_Init.restype = ctypes.c_long
    pointer = ctypes.POINTER
    lib.AMI_Init.argtypes = [pointer(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, pointer(ctypes.c_char_p), pointer(ctypes.c_void_p),
                             pointer(ctypes.c_char_p)]
    data = (ctypes.c_double * 64)(1.0)
    handle, out, message = ctypes.c_void_p(), ctypes.c_char_p(), ctypes.c_char_p()
    status = lib.AMI_Init(data, 64, 0, DT, UI, text, ctypes.byref(out),
                          ctypes.byref(handle), ctypes.byref(message))
    return status, handle.value, message.value.decode()


def test_kit_library_rejects_a_garbled_string_and_an_unknown_corner(kit):
    library = kit / ibis.LIBRARY_NAME
    status, handle, message = init_status(library, b'(jerphi (corner "tt") (params_file ""')
    assert (status, handle) == (0, None) and "garbled AMI parameter string" in message

    status, handle, message = init_status(library, b'(jerphi (corner "nokit") (params_file ""))')
    assert (status, handle) == (0, None) and "unknown corner nokit" in message

    # A corner whose file is another corner's
    (kit / "params_ff.txt").rename(kit / "params_ff_kept.txt")
    (kit / "params_ff.txt").write_text((kit / "params_ss.txt").read_text())
    try:
        status, handle, message = init_status(library, b'(jerphi (corner "ff") (params_file ""))')
    finally:
        (kit / "params_ff_kept.txt").replace(kit / "params_ff.txt")
    assert (status, handle) == (0, None) and "is for corner ss, not ff" in message

    status, handle, message = init_status(library, b'(jerphi (corner "tt") (params_file ""))')
    assert status == 1 and handle
    print(f"test_ibis: {message}")


def test_reader_at_half_a_ui_recovers_prbs_on_board14(kit, tmp_path):
    config = configurator(kit)
    params = kit / "params_tt.txt"
    impulse = ami_check.board14_impulse(params, tmp_path)
    sent = ami_check.prbs31(ami_check.BITS + 400)
    wave_in = ami_check.pad_wave(sent, impulse, ami_check.T0, ami_check.T0 + (ami_check.BITS + 60) * UI)
    print(f"test_ibis: {ami_check.BITS} PRBS31 bits through board14 into the kit's library at tt")
    message, wave, clocks = ami_check.run_model(config.input_ami_params, impulse, wave_in,
                                                kit / ibis.LIBRARY_NAME, config.info_ami_params)
    assert message.endswith("corner tt from " + str(params))
    assert clocks.size > ami_check.BITS - 100 and np.all(np.diff(clocks) > 0)

    # Sampled half a UI after each clock time every bit is right; half a clock period later, many are wrong
    errors, _ = ami_check.count_errors(ami_check.decide(wave, clocks, UI / 2), sent, ami_check.SKIP_BITS)
    wrong, _ = ami_check.count_errors(ami_check.decide(wave, clocks, UI), sent, ami_check.SKIP_BITS)
    print(f"test_ibis: {errors} errors at half a UI, {wrong} at a whole UI")
    assert errors == 0
    assert wrong > 100
