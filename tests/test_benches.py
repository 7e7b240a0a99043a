import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from layout.netlist import read_netlist, spice_value

NETLIST = ROOT / "build" / "netlist" / "ztc_iref.spice"
BENCHES = ROOT / "benches" / "ztc_iref"
CONFIG = ROOT / "signoff" / "ztc_iref.toml"
LIMITS = ROOT / "signoff" / "ztc_iref.limits.toml"

# replica parameter prefix -> instances of the cell it copies
REPLICAS = {"tail": ["XMT"], "pair": ["XMB"], "load": ["XLB"], "mirror": ["XM2", "XM3"]}


def read_params(path):
    """Return the .param values of a deck, which must hold every replica size."""
    params = {}
    statement = None
    for line in Path(path).read_text().splitlines() + [""]:
        if statement is not None and line.startswith("+"):
            statement += " " + line[1:]
            continue
        if statement is not None:
            for token in statement.split()[1:]:
                key, value = token.split("=", 1)
                params[key] = spice_value(value) * (1 if key.startswith("m_") else 1e6)
        statement = line if line.lower().startswith(".param") else None
    missing = [f"{side}_{name}" for name in REPLICAS for side in "wlm" if f"{side}_{name}" not in params]
    if missing:
        raise ValueError(f"{path}: no .param for {missing}")
    return params


def printed_names(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        if line.strip().startswith("print "):
            names.update(line.split()[1:])
    return names


def test_replicas_match_schematic():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    devices = {"X" + device.name: device for device in read_netlist(NETLIST, "ztc_iref").devices}
    params = read_params(BENCHES / "dc.sp")
    for name, targets in REPLICAS.items():
        for target in targets:
            device = devices[target]
            assert params[f"w_{name}"] == pytest.approx(device.w, rel=1e-9), target
            assert params[f"l_{name}"] == pytest.approx(device.l, rel=1e-9), target
            assert params[f"m_{name}"] == device.m, target
            assert device.ng == 1, f"{target}: the replica is drawn as one finger"


def test_missing_replica_size_fails(tmp_path):
    deck = tmp_path / "dc.sp"
    text = (BENCHES / "dc.sp").read_text()
    deck.write_text(re.sub(r" w_load=\S+", "", text))
    with pytest.raises(ValueError, match="w_load"):
        read_params(deck)


def test_garbled_replica_size_fails(tmp_path):
    deck = tmp_path / "dc.sp"
    text = (BENCHES / "dc.sp").read_text()
    deck.write_text(re.sub(r"w_tail=\S+", "w_tail=u4", text))
    with pytest.raises(ValueError, match="not a SPICE number"):
        read_params(deck)


def test_every_row_figure_is_printed():
    rows = []
    for path in (LIMITS, CONFIG):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    decks, scripts = {}, {}
    for bench in tomllib.loads(CONFIG.read_text())["bench"]:
        if "deck" in bench:
            decks[bench["name"]] = ROOT / bench["deck"]
        else:
            words = bench["command"].split()
            assert words[:2] == ["python3", "-m"], f"bench {bench['name']}: {bench['command']} is not python3 -m MODULE"
            scripts[bench["name"]] = ROOT / (words[2].replace(".", "/") + ".py")
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench == "ztc_iref":
            continue
        assert bench in decks or bench in scripts, f"row {row['name']}: no bench {bench}"
        if bench in decks:
            assert figure in printed_names(decks[bench]), f"row {row['name']}: {bench} prints no {figure}"
        else:
            assert f'"{figure}"' in scripts[bench].read_text(), f"row {row['name']}: {bench} prints no {figure}"
