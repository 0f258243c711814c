import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit_body(path, name):
    lines = Path(path).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I))
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return body
        line = line.strip()
        if line and not line.startswith("*"):
            body.append(line.split())
    raise AssertionError(f"{name} in {path} has no .ends")


def test_loop_bench_repeats_the_top_cell():
    top = subcircuit_body(ROOT / "spice/onelna.spice", "onelna")
    copy = subcircuit_body(ROOT / "benches/loop.sp", "onelna_loop")
    joined = [[re.sub(r"^vb1_(bias|core)$", "vb1", word) for word in line] for line in copy]
    assert sorted(joined) == sorted(top)


def test_loop_bench_splits_vb1_between_the_blocks():
    copy = {line[0]: line for line in subcircuit_body(ROOT / "benches/loop.sp", "onelna_loop")}
    assert "vb1_core" in copy["xcore"] and "vb1_bias" not in copy["xcore"]
    assert "vb1_bias" in copy["xbias"] and "vb1_core" not in copy["xbias"]


def test_cost_reference_is_the_top_cell_without_its_bypass_path():
    top = subcircuit_body(ROOT / "spice/onelna.spice", "onelna")
    twin = subcircuit_body(ROOT / "benches/onelna_nobyp.spice", "onelna_nobyp")
    bypass = [line for line in top if line[0].startswith(("xbyp", "xlbyp", "cw_byp"))]
    assert len(bypass) == 6
    assert sorted(twin) == sorted(line for line in top if line not in bypass)
