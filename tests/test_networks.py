import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("networks", ROOT / "doc" / "networks.py")
networks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(networks)


def test_values_by_hand():
    params = {}
    coil = networks.device("x", "Xch coll vcc coil_q15 l=210p   $ choke", params)
    assert coil[3] == "210 pH" and coil[5] == "0.21 ohm"
    cap = networks.device("x", "Xc1 coll t cap_cmim w=36.5u l=36.5u", params)
    assert cap[3] == "2.00 pF"                      # 1332 um2 at 1.5 fF/um2
    res = networks.device("x", "Xrtr out tr gnd rppd w=3u l=0.6u", params)
    assert res[3] == "74.7 ohm"                     # 257 x 0.2 + 70 / 3
    top = networks.device("pa28", "Xle   emit gnd coil_q15 l={l_emit}", {"l_emit": 32e-12})
    assert top[3] == "32 pH"


def test_every_instance_of_the_cells(tmp_path):
    out = tmp_path / "networks.md"
    assert networks.main([str(out)]) == 0
    rows = [line for line in out.read_text().splitlines() if line.startswith("| pa_")]
    count = sum(1 for path in networks.CELLS for line in (ROOT / path).read_text().splitlines()
                if line[:1] in ("X", "c"))
    assert len(rows) == count
