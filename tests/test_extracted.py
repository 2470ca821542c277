"""Drawn-ring check tests"""

import importlib
import importlib.util
from pathlib import Path

import pytest

from ullic import extracted, kit

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "ring_core_fingers.spice"

spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

# Each bench that holds ring_core, with the arguments of its main
BENCHES = {
    "bench_osc": None,
    "bench_inject": None,
    "bench_loop": ["loop"],
    "bench_model": [],
    "bench_powerup": None,
    "bench_ring": None,
}


@pytest.fixture
def netlists(tmp_path):
    """The project's schematic cells, Magic's netlist, and the merged one as signoff hands it."""
    schematic = kit.cells(tmp_path)
    magic = tmp_path / "magic.spice"
    magic.write_text(CASE.read_text())
    merged_text = merge.merge(CASE.read_text())[0]
    merged = tmp_path / "merged.spice"
    merged.write_text(merged_text)

    # signoff drops the project's comments and names the netlist's origin itself
    handed = tmp_path / "handed.spice"
    body = [line for line in merged_text.splitlines() if not line.startswith("*")]
    handed.write_text("* The cells of bench ring\n" + extracted.SIGNOFF_MARKER + "\n* ring_core\n"
                      + "\n".join(body) + "\n")
    return {"schematic": schematic, "magic": magic, "merged": merged, "handed": handed}


def test_schematic_is_refused(netlists):
    with pytest.raises(SystemExit) as stop:
        extracted.require_merged("test", netlists["schematic"])
    print(stop.value)
    assert "schematic" in str(stop.value) and "make layout extract" in str(stop.value)


def test_magic_netlist_is_refused(netlists):
    with pytest.raises(SystemExit) as stop:
        extracted.require_merged("test", netlists["magic"])
    print(stop.value)
    assert "merged" in str(stop.value)


def test_merged_netlist_is_taken(netlists):
    for name in ("merged", "handed"):
        print(f"{name}: {netlists[name]}")
        assert extracted.require_merged("test", netlists[name]) == netlists[name]


def test_netlist_without_wiring_or_marker_is_refused(netlists, tmp_path):
    text = netlists["merged"].read_text()

    # Drop the capacitors
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Cw")))
    with pytest.raises(SystemExit) as stop:
        extracted.require_merged("test", bare)
    print(stop.value)
    assert "capacitor" in str(stop.value)

    # Drop the marker
    unmarked = tmp_path / "unmarked.spice"
    unmarked.write_text(text.replace(extracted.MARKER + "\n", ""))
    with pytest.raises(SystemExit) as stop:
        extracted.require_merged("test", unmarked)
    print(stop.value)


def test_missing_netlist_or_ring_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        extracted.require_merged("test", tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt idac a b\nR1 a b 1k\n.ends idac\n")
    with pytest.raises(SystemExit) as stop:
        extracted.require_merged("test", other)
    print(stop.value)
    assert "no ring_core" in str(stop.value)


def test_switch_devices_are_found_by_their_well(netlists):
    names = extracted.ring_devices(netlists["merged"], "sky130_fd_pr__nfet_01v8_lvt", "xinject_pw")
    print(names)
    assert names == ["x8"]
    bench_inject = importlib.import_module("ullic.bench_inject")
    probes = bench_inject.junction_probes(netlists["merged"])
    assert probes == ("@m.xring.x8.msky130_fd_pr__nfet_01v8_lvt[ibd]",
                      "@m.xring.x8.msky130_fd_pr__nfet_01v8_lvt[ibs]")
    with pytest.raises(RuntimeError):
        bench_inject.junction_probes(netlists["schematic"])


def run_bench(name, netlist, monkeypatch, tmp_path):
    """Run a bench's main on netlist with no header, and record what the check did."""
    outcome = []
    check = extracted.require_merged

    def recording(bench, path=None):
        try:
            result = check(bench, path)
        except SystemExit as stop:
            outcome.append(("stopped", str(stop)))
            raise
        outcome.append(("passed", bench))
        return result

    # Leave out the header, so a bench that passes the check stops at its own set-up
    monkeypatch.setattr(extracted, "require_merged", recording)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    module = importlib.import_module(f"ullic.{name}")
    arguments = BENCHES[name]
    with pytest.raises((SystemExit, KeyError)) as stop:
        module.main() if arguments is None else module.main(arguments)
    print(f"{name}: {stop.value!r}")
    return outcome, stop.value


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_stops_on_the_schematic(name, netlists, monkeypatch, tmp_path):
    outcome, stop = run_bench(name, netlists["schematic"], monkeypatch, tmp_path)
    assert outcome and outcome[0][0] == "stopped"
    assert "schematic" in str(stop)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_passes_the_check_on_the_merged_extraction(name, netlists, monkeypatch, tmp_path):
    outcome, stop = run_bench(name, netlists["handed"], monkeypatch, tmp_path)
    assert outcome == [("passed", name)]
    assert "SIGNOFF_HEADER" in str(stop)
