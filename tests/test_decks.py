"""No deck reads a device current"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

# An ngspice device probe, @name[parameter]
PROBE = re.compile(r"@([^\s\[\]()=,]+)\[\s*(\w+)\s*\]")


def current_probes(path):
    """Every device probe of the file whose parameter names a current, as (line number, probe).

    A parameter counts as a current when its name begins with i (ids, id,
    is, ig, ib, ibd, idsat and the like). Lines commented out, with * in a
    deck or # in Python, are skipped.
    """
    comment = "#" if path.suffix == ".py" else "*"
    hits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.lstrip().startswith(comment):
            continue
        for match in PROBE.finditer(line):
            if match.group(2).lower().startswith("i"):
                hits.append((number, match.group(0)))
    return hits


def scanned_files():
    """Bench decks, and the Python modules that compose decks from them."""
    decks = sorted((ROOT / "benches").glob("*.spice"))
    modules = sorted((ROOT / "macwin").glob("*.py"))
    return [path.relative_to(ROOT) for path in decks + modules]


def test_decks_are_found():
    files = scanned_files()
    print(f"scanning {len(files)} files")
    assert any(path.suffix == ".spice" for path in files), "no deck under benches/"
    assert (ROOT / "macwin" / "model_bench.py").relative_to(ROOT) in files


@pytest.mark.parametrize("path", scanned_files(), ids=str)
def test_no_deck_reads_a_device_current(path):
    print(f"scanning {path}")
    hits = current_probes(ROOT / path)
    assert not hits, "device currents read:\n" + "\n".join(f"{path}:{number}: {probe}" for number, probe in hits)


def test_probe_free_case_passes():
    print("scanning probe_free.spice")
    assert current_probes(CASES / "probe_free.spice") == []


def test_current_probes_are_named_with_their_lines():
    print("scanning current_probes.spice")
    assert current_probes(CASES / "current_probes.spice") == [
        (4, "@n.xdut.xbias.xmref.nsg13_lv_nmos[ids]"),
        (6, "@n.xdut.xbias.xmref.nsg13_lv_nmos[ids]"),
        (7, "@M2[IG]"),
        (7, "@m3[ibd]"),
        (8, "@rload[i]"),
    ]
