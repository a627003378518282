# ---------------------------------------------------------------------------
# test_template.py  template reader: limits, missing and garbled input
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from esvio import template

CASES = tomllib.loads((Path(__file__).parent / "cases" / "template_limits.toml").read_text())["case"]
BASE = tomllib.loads(template.DEFAULT.read_text())


def write(tmp_path, data) -> Path:
    path = tmp_path / "template.toml"
    path.write_text(dump(data))
    return path


def dump(data, prefix="") -> str:
    plain = {k: v for k, v in data.items() if not isinstance(v, dict)}
    tables = {k: v for k, v in data.items() if isinstance(v, dict)}
    text = "".join(f"{k} = {literal(v)}\n" for k, v in plain.items())
    for key, table in tables.items():
        name = f"{prefix}{key}"
        text += f"\n[{name}]\n" + dump(table, name + ".")
    return text


def literal(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(literal(v) for v in value) + "]"
    return repr(value)


def changed(data, key, value):
    copy = tomllib.loads(dump(data))
    *path, last = key.split(".")
    table = copy
    for part in path:
        table = table.setdefault(part, {})
    table[last] = value
    return copy


def removed(data, key):
    copy = tomllib.loads(dump(data))
    *path, last = key.split(".")
    table = copy
    for part in path:
        table = table[part]
    del table[last]
    return copy


# Clean template

def test_committed_template_loads():
    spec = template.load()
    assert spec.height == pytest.approx(spec["row.tracks"] * spec["row.track_pitch"])
    assert spec.used_height() <= spec.height


def test_dump_round_trip(tmp_path):
    assert template.load(write(tmp_path, BASE)).values == template.load().values


# Limits

@pytest.mark.parametrize("case", CASES, ids=[f"{c['rule']}-{'-'.join(c['set'])}" for c in CASES])
def test_value_past_limit_is_refused(tmp_path, case):
    data = BASE
    for key, value in case["set"].items():
        data = changed(data, key, value)
    with pytest.raises(template.TemplateError) as refused:
        template.load(write(tmp_path, data))
    assert f"{case['rule']}:" in str(refused.value)


# Missing and garbled input

def test_missing_file(tmp_path):
    with pytest.raises(template.TemplateError, match="does not exist"):
        template.load(tmp_path / "nothing.toml")


@pytest.mark.parametrize("key", ["row.tracks", "regions.nmos_oxide", "rating.sg13_hv_pmos.min_length",
                                 "floating_well.devices"])
def test_missing_key(tmp_path, key):
    with pytest.raises(template.TemplateError, match=f"missing keys {key}"):
        template.load(write(tmp_path, removed(BASE, key)))


def test_unknown_key(tmp_path):
    with pytest.raises(template.TemplateError, match="unknown keys ring.widht"):
        template.load(write(tmp_path, changed(BASE, "ring.widht", 0.3)))


@pytest.mark.parametrize("key, value", [
    ("row.tracks", "twenty"),
    ("row.tracks", 20.5),
    ("ring.width", -0.30),
    ("ring.width", True),
    ("implants.psd_high", [3.04, 2.68]),
    ("implants.psd_high", [2.68]),
    ("islands.lv_outside_oxide", "yes"),
    ("floating_well.devices", []),
    ("floating_well.devices", ["PM202", "PM202"]),
])
def test_garbled_value(tmp_path, key, value):
    with pytest.raises(template.TemplateError, match=key.replace(".", r"\.")):
        template.load(write(tmp_path, changed(BASE, key, value)))


def test_not_toml(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(template.DEFAULT.read_text().replace("[rails]", "[rails"))
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(path)


def test_not_text(tmp_path):
    path = tmp_path / "template.toml"
    path.write_bytes(b"\xff\xfe\x00row")
    with pytest.raises(template.TemplateError, match="not text"):
        template.load(path)
