"""Device sizes against the kit's model card"""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6,
         "f": 1e-9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = 1e-9


class RangeError(Exception):
    pass


def micrometres(text):
    """A SPICE length in um, or None when the text is not one number with an optional suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def card_names(mod_lib):
    """Model card behind each of the kit's LV subcircuits, from the first device inside it."""
    names = {}
    current = None
    for line in Path(mod_lib).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
        elif fields[0].lower() == ".ends":
            current = None
        elif current in DEVICES and current not in names and fields[0].lower().startswith("n") and len(fields) > 5:
            names[current] = fields[5].lower()
    for device in DEVICES:
        if device not in names:
            raise RangeError(f"{mod_lib}: no model card found for {device}")
    return names


def card_ranges(parm_lib):
    """Valid L and W of each model card, in um, from the comment block above its .model line."""
    ranges = {}
    pending = {}
    where = None
    for number, line in enumerate(Path(parm_lib).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".model":
            if set(pending) == {"l", "w"}:
                ranges[fields[1].lower()] = {**pending, "where": where}
            pending, where = {}, None
        if not line.startswith("*"):
            continue

        # Take L and W only from the lines that the 'Valid range' comment opens
        if "valid range" in line.lower():
            pending, where = {}, f"{Path(parm_lib).name}:{number}"
        found = re.search(rf"\b([LW])\s*=\s*\(\s*({NUMBER})\s*-\s*({NUMBER})\s*\)\s*um", line)
        if found and where:
            pending[found.group(1).lower()] = (float(found.group(2)), float(found.group(3)))
    return ranges


def kit_ranges(models=MODELS):
    """Valid L and W per finger of sg13_lv_nmos and sg13_lv_pmos."""
    mod_lib, parm_lib = Path(models) / "sg13g2_moslv_mod.lib", Path(models) / "sg13g2_moslv_parm.lib"
    for path in (mod_lib, parm_lib):
        if not path.is_file():
            raise RangeError(f"{path}: no such file")
    names = card_names(mod_lib)
    ranges = card_ranges(parm_lib)
    result = {}
    for device, card in names.items():
        if card not in ranges:
            raise RangeError(f"{parm_lib}: no stated valid range above .model {card}")
        result[device] = ranges[card]
    return result


def joined_lines(text):
    """Logical lines with their first line number, continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def device_sizes(path):
    """Name, model, width per finger and length in um of every LV MOS device line of a deck."""
    devices = []
    for number, line in joined_lines(Path(path).read_text()):
        body = re.split(r"\s\$", line, maxsplit=1)[0]
        fields = body.split()
        if not fields or fields[0].startswith("*"):
            continue
        models = [field.lower() for field in fields if field.lower() in DEVICES]
        if not models:
            continue
        where = f"{Path(path).name}:{number}"
        values = {}
        for field in fields[1:]:
            if "=" in field:
                name, value = field.split("=", 1)
                if name.lower() in values:
                    raise RangeError(f"{where}: {name} given twice")
                values[name.lower()] = value
        width, length = micrometres(values.get("w", "")), micrometres(values.get("l", ""))
        fingers = values.get("ng", "1")
        if width is None or length is None or not re.fullmatch(r"\d+", fingers) or int(fingers) < 1:
            raise RangeError(f"{where}: cannot read w, l and ng of {fields[0]}")
        devices.append({"where": where, "name": fields[0], "model": models[0],
                        "width": width / int(fingers), "length": length})
    return devices


def out_of_range(devices, ranges):
    """Every device whose width per finger or length lies outside its card's range."""
    faults = []
    for device in devices:
        card = ranges[device["model"]]
        for size, key in (("width", "w"), ("length", "l")):
            low, high = card[key]
            if not low * (1 - SLACK) <= device[size] <= high * (1 + SLACK):
                faults.append(f"{device['where']}: {device['name']} {size} {device[size]:g} um per finger is "
                              f"outside {low:g} to {high:g} um ({card['where']})")
    return faults


def project_decks():
    decks = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "blocks").glob("*.spice"))
    return decks + sorted((ROOT / "benches").glob("*.sp"))


def test_kit_range_is_read():
    print("valid range of the kit's LV cards")
    ranges = kit_ranges()
    for device in DEVICES:
        assert ranges[device]["w"] == pytest.approx((0.15, 10.0))
        assert ranges[device]["l"] == pytest.approx((0.13, 10.0))


def test_every_device_inside_its_card():
    print("every LV MOS device of cells, blocks and bench decks")
    ranges = kit_ranges()
    devices = [device for deck in project_decks() for device in device_sizes(deck)]
    assert len(devices) > 500
    faults = out_of_range(devices, ranges)
    assert not faults, "\n".join(faults)


def test_case_sizes_are_read():
    print("units, fingers and continuation lines")
    devices = {device["name"]: device for device in device_sizes(CASES / "device_range_sizes.spice")}
    assert devices["XM1"]["width"] == pytest.approx(5.0)
    assert devices["XM1"]["length"] == pytest.approx(0.13)
    assert devices["XM2"]["width"] == pytest.approx(0.15)
    assert devices["XM2"]["length"] == pytest.approx(10.0)
    assert devices["XM3"]["model"] == "sg13_lv_pmos"
    assert devices["XM3"]["width"] == pytest.approx(2.0)
    assert devices["XM3"]["length"] == pytest.approx(0.5)
    assert "XR1" not in devices
    assert not out_of_range(devices.values(), kit_ranges())


def test_case_faults_are_found():
    print("too wide per finger, too narrow, too short and too long")
    faults = out_of_range(device_sizes(CASES / "device_range_outside.spice"), kit_ranges())
    assert len(faults) == 4
    assert "XWIDE width 16" in faults[0]
    assert "XNARROW width 0.1" in faults[1]
    assert "XSHORT length 0.12" in faults[2]
    assert "XLONG length 12" in faults[3]


@pytest.mark.parametrize("line", [
    "XM1 d g s b sg13_lv_nmos l=0.13u ng=1",
    "XM1 d g s b sg13_lv_nmos w=1u ng=1",
    "XM1 d g s b sg13_lv_nmos w=1x5u l=0.13u ng=1",
    "XM1 d g s b sg13_lv_pmos w={wp} l=0.13u ng=1",
    "XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=two",
    "XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=0",
    "XM1 d g s b sg13_lv_nmos w=1u w=2u l=0.13u",
])
def test_garbled_line_fails(tmp_path, line):
    print(f"unreadable device line: {line}")
    deck = tmp_path / "garbled.spice"
    deck.write_text(line + "\n")
    with pytest.raises(RangeError):
        device_sizes(deck)


def test_garbled_case_fails():
    print("case file with a garbled length")
    with pytest.raises(RangeError, match="device_range_garbled.spice:3"):
        device_sizes(CASES / "device_range_garbled.spice")


def test_missing_card_range_fails(tmp_path):
    print("kit files without a stated range, or missing")
    with pytest.raises(RangeError, match="no such file"):
        kit_ranges(tmp_path)
    (tmp_path / "sg13g2_moslv_mod.lib").write_text((MODELS / "sg13g2_moslv_mod.lib").read_text())
    parm = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    (tmp_path / "sg13g2_moslv_parm.lib").write_text(parm.replace("Valid range", "Range"))
    with pytest.raises(RangeError, match="no stated valid range"):
        kit_ranges(tmp_path)
