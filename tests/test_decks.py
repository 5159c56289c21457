"""Deck checks: no device current is read, and the posts know each tran line"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from macwin import model_bench, model_records, post
from macwin.measure import Transient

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


# Tran lines against the posts' own stop times and largest steps

TRAN = re.compile(r"^\s*\.?tran\s+(.*)$", re.IGNORECASE)


def tran_lines(path):
    """(line number, stop, largest step) of every tran line of a deck, with None for a missing step."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = TRAN.match(line)
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) < 2:
            raise AssertionError(f"{path}:{number}: tran line without a stop time: {line.strip()}")
        stop = model_bench.spice_number(fields[1])
        largest = model_bench.spice_number(fields[3]) if len(fields) >= 4 else None
        found.append((number, stop, largest))
    return found


def post_transients():
    """Every Transient that the posts and the model testbench hold, as (module.name, transient)."""
    found = []
    for module in (post, model_bench, model_records):
        for name, value in vars(module).items():
            values = value.items() if isinstance(value, dict) else [(None, value)]
            for key, item in values:
                if isinstance(item, Transient):
                    label = f"{module.__name__}.{name}" + (f"[{key}]" if key else "")
                    found.append((label, item))
    return found


def posted_decks():
    """Decks whose runs a post of macwin.post or macwin.model_records reads, and the model testbench's."""
    decks = {f"{name}.spice" for name in model_bench.DECKS}
    for config in (ROOT / "signoff" / "macwin.toml", ROOT / "benches" / "records.toml",
                   ROOT / "benches" / "crossings.toml"):
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench and re.match(r"python3 -m macwin\.(post|model_records)\b", bench.get("post", "")):
                decks.add(Path(bench["deck"]).name)
    return sorted(decks)


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9)


def test_transients_are_found():
    labels = [label for label, _ in post_transients()]
    print(f"{len(labels)} transients: {', '.join(labels)}")
    assert "macwin.post.CONVERSION_RUN" in labels and "macwin.model_bench.LO_RUN" in labels


@pytest.mark.parametrize("label, run", post_transients(), ids=[label for label, _ in post_transients()])
def test_post_transient_matches_a_tran_line_of_its_deck(label, run):
    deck = ROOT / "benches" / f"{run.deck}.spice"
    print(f"{label}: {run.stop:g} s in steps of at most {run.max_step:g} s, against {deck.name}")
    assert deck.is_file(), f"{label} names {deck.name}, which is not under benches/"
    lines = tran_lines(deck)
    assert any(same(stop, run.stop) and largest is not None and same(largest, run.max_step)
               for _, stop, largest in lines), (
        f"{label} holds stop {run.stop:g} and step {run.max_step:g}, but {deck.name} has "
        + ", ".join(f"line {number}: stop {stop:g}, step {largest}" for number, stop, largest in lines))


@pytest.mark.parametrize("deck", posted_decks())
def test_every_tran_line_of_a_posted_deck_is_known(deck):
    lines = tran_lines(ROOT / "benches" / deck)
    print(f"{deck}: {len(lines)} tran lines")
    known = [run for _, run in post_transients() if f"{run.deck}.spice" == deck]
    for number, stop, largest in lines:
        assert largest is not None, f"{deck}:{number}: tran line without a largest step"
        assert any(same(stop, run.stop) and same(largest, run.max_step) for run in known), (
            f"{deck}:{number}: stop {stop:g} and step {largest:g}, which no post holds")


def test_tran_lines_are_read_with_their_steps(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\n* tran 1n 2n\n.tran 2p 40n 0 4p\n.control\n  tran 10n 12u 0 20n\n  tran 1n 2u\n.endc\n")
    assert tran_lines(deck) == [(3, pytest.approx(40e-9), pytest.approx(4e-12)),
                                (5, pytest.approx(12e-6), pytest.approx(20e-9)), (6, pytest.approx(2e-6), None)]
