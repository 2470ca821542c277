"""Finger merge tests"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ullic import bench_ring, kit, spice

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "ring_core_fingers.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ring_core.spice"
MERGED = ROOT / "build" / "extracted" / "ring_core_merged.spice"

spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def devices(text):
    """Transistor lines by name, as dictionaries of nets, model and parameters."""
    found = {}
    for line in text.splitlines():
        if merge.is_transistor(line):
            name, drain, gate, source, body, model, parameters = merge.parse_device(line)
            found[name] = dict(parameters, nets=(drain, gate, source, body), model=model)
    return found


def capacitors(text):
    return [line for line in text.splitlines() if line[:1].lower() == "c"]


@pytest.fixture(scope="module")
def merged():
    text, fingers, count = merge.merge(CASE.read_text())
    print(text)
    print(f"{fingers} fingers into {count} devices")
    return text, fingers, count


def test_merged_device_count(merged):
    text, fingers, count = merged
    assert fingers == 11
    assert count == 6
    assert sorted(devices(text)) == ["X0", "X1", "X10", "X6", "X7", "X8"]


def test_fingers_in_both_orders_merge_with_swapped_areas(merged):
    found = devices(merged[0])

    # Four nfet fingers, two written source first
    nfet = found["X0"]
    assert nfet["nets"] == ("dp", "cp", "dn", "vss")
    assert float(nfet["m"]) == 4
    assert float(nfet["ad"]) == pytest.approx(0.165)
    assert float(nfet["as"]) == pytest.approx(0.2375)
    assert float(nfet["pd"]) == pytest.approx(1.33)
    assert float(nfet["ps"]) == pytest.approx(1.975)

    # Two pfet fingers, the second written drain first
    pfet = found["X1"]
    assert pfet["nets"] == ("cn", "cp", "dp", "vdd")
    assert float(pfet["m"]) == 2
    assert float(pfet["ad"]) == pytest.approx(0.31)
    assert float(pfet["as"]) == pytest.approx(0.165)
    assert float(pfet["ps"]) == pytest.approx(1.33)

    # Two switch fingers
    switch = found["X8"]
    assert float(switch["m"]) == 2
    assert float(switch["ad"]) == pytest.approx(0.32625)
    assert float(switch["as"]) == pytest.approx(0.32625)


def junction_totals(found):
    areas = sum(float(device.get("m", 1)) * (float(device["ad"]) + float(device["as"]))
                for device in found.values())
    perimeters = sum(float(device.get("m", 1)) * (float(device["pd"]) + float(device["ps"]))
                     for device in found.values())
    return areas, perimeters


def test_junction_totals_are_kept(merged):
    # Check that m times each average gives back the fingers' sums
    before = junction_totals(devices(CASE.read_text()))
    after = junction_totals(devices(merged[0]))
    print(f"areas {before[0]:.4f} and {after[0]:.4f}, perimeters {before[1]:.4f} and {after[1]:.4f}")
    assert after == pytest.approx(before)


def test_devices_that_differ_stay_apart(merged):
    found = devices(merged[0])

    # Another length, another gate net and another well
    assert found["X6"]["l"] == "0.3" and float(found["X6"]["m"]) == 1
    assert found["X7"]["nets"][1] == "cn" and float(found["X7"]["m"]) == 1
    assert found["X10"]["nets"][3] == "xinject5_pw" and float(found["X10"]["m"]) == 1


def test_every_capacitor_and_other_line_is_kept(merged):
    text = merged[0]
    original = CASE.read_text()
    assert capacitors(text) == capacitors(original)
    assert len(capacitors(text)) == 5
    others = [line for line in original.splitlines() if not merge.is_transistor(line)]
    assert [line for line in text.splitlines()[1:] if not merge.is_transistor(line)] == others
    assert text.splitlines()[0] == merge.MARKER


def test_script_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(CASE), str(output)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert output.read_text() == merge.merge(CASE.read_text())[0]


@pytest.mark.parametrize("text", [
    "",
    "* nothing but a comment\n",
    ".subckt ring_core a b\nR1 a b 1k\n.ends ring_core\n",
    ".subckt ring_core d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1\n.ends\n",
    ".subckt ring_core d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=x ps=1 w=1 l=0.15\n"
    "X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n.ends\n",
    ".subckt ring_core d g s b\nX0 d g s sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n.ends\n",
    ".subckt ring_core d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
], ids=["empty", "comment", "no transistor", "no length", "garbled area", "missing net", "no ends"])
def test_garbled_netlist_fails(text, tmp_path):
    with pytest.raises(merge.NetlistError) as error:
        merge.merge(text)
    print(error.value)

    # The script must stop with a message, not write a netlist
    source = tmp_path / "bad.spice"
    source.write_text(text)
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(source), str(output)],
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and done.stderr.strip()
    assert not output.exists()


def free_running(netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = kit.typical_header(folder)
    deck, raw = bench_ring.write_deck(folder, header, netlist, 1.8, stop=30e-9)
    print(f"running {deck}", flush=True)
    spice.run_spice(deck, folder / "ring.log")
    return bench_ring.frequency(raw)


def test_merged_extraction_runs_at_the_same_frequency(tmp_path):
    missing = [str(path) for path in (EXTRACTED, MERGED) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make layout extract first")

    # Run Magic's netlist and the merged one alike
    magic = free_running(EXTRACTED, tmp_path / "magic")
    print(f"Magic's netlist: {magic / 1e6:.3f} MHz", flush=True)
    merged = free_running(MERGED, tmp_path / "merged")
    print(f"merged netlist: {merged / 1e6:.3f} MHz", flush=True)
    count = len(re.findall(r"(?m)^X", MERGED.read_text()))
    fingers = len(re.findall(r"(?m)^X", EXTRACTED.read_text()))
    print(f"{fingers} devices in Magic's netlist, {count} merged")
    assert abs(merged - magic) / magic < 1e-3
