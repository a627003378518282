# ---------------------------------------------------------------------------
# test_control_rows.py  every control row has a bench or a pending row
# ---------------------------------------------------------------------------

import tomllib

from esvio.paths import ROOT

CONFIG = ROOT / "signoff" / "control.toml"
LIMITS = ROOT / "signoff" / "control.limits.toml"
PENDING = ROOT / "signoff" / "pending"


def benches() -> dict:
    """Benches of the configuration and of the files it includes, other than the locked limits."""
    config = tomllib.loads(CONFIG.read_text())
    found = list(config.get("bench", []))
    for path in config["include"]:
        if ROOT / path != LIMITS:
            found += tomllib.loads((ROOT / path).read_text()).get("bench", [])
    return {bench["name"]: bench for bench in found}


def pending() -> dict:
    rows = [line.split(None, 1) for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row[0]: row[1] if len(row) > 1 else "" for row in rows}


def test_config_includes_the_locked_limits():
    assert "signoff/control.limits.toml" in tomllib.loads(CONFIG.read_text())["include"]


def test_each_row_has_a_bench_or_is_pending():
    open_rows = pending()
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        bench = row["figure"].split(".")[0]
        key = f"control:spec:{row['name']}"
        assert bench in benches() or key in open_rows, row["name"]
        if bench not in benches():
            assert "not built yet" in open_rows[key], row["name"]


def test_each_bench_file_exists():
    for bench in benches().values():
        assert (ROOT / bench["deck"]).is_file()
        if "post" in bench:
            assert (ROOT / bench["post"].split()[-1]).is_file()


def test_mixed_corner_is_a_tool_row():
    rows = {key: reason for key, reason in pending().items() if key.startswith("control:spec:gating_settle")}
    assert len(rows) == 1
    assert next(iter(rows.values())).startswith("tool:")
