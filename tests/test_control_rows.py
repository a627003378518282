# ---------------------------------------------------------------------------
# test_control_rows.py  every control row has a bench or a pending row
# ---------------------------------------------------------------------------

import tomllib

from esvio.paths import ROOT

CONFIG = ROOT / "signoff" / "control.toml"
LIMITS = ROOT / "signoff" / "control.limits.toml"
PENDING = ROOT / "signoff" / "pending"


def benches() -> dict:
    return {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}


def pending() -> dict:
    rows = [line.split(None, 1) for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row[0]: row[1] if len(row) > 1 else "" for row in rows}


def test_config_includes_the_locked_limits():
    assert tomllib.loads(CONFIG.read_text())["include"] == "signoff/control.limits.toml"


def test_each_row_has_a_bench_or_is_pending():
    open_rows = pending()
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        bench = row["figure"].split(".")[0]
        key = f"control:spec:{row['name']}"
        assert (bench in benches()) != (key in open_rows), row["name"]
        if key in open_rows:
            assert "not built yet" in open_rows[key]


def test_each_bench_file_exists():
    for bench in benches().values():
        assert (ROOT / bench["deck"]).is_file()
        if "post" in bench:
            assert (ROOT / bench["post"].split()[-1]).is_file()


def test_mixed_corner_is_a_tool_row():
    rows = {key: reason for key, reason in pending().items() if key.startswith("control:spec:gating_settle")}
    assert len(rows) == 1
    assert next(iter(rows.values())).startswith("tool:")
