# Result cache tests
import json
import os
import string
from pathlib import Path

import pytest
from spawn import in_fresh_process

from ketline import kit
from ketline.spice.cache import Cache, NoCache, point_key
from ketline.spice.deck import Deck, DeckError, included_files
from ketline.spice.measure import Delay, Slew

CASES = Path(__file__).parent / "cases" / "spice"

INIT_TEXT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DECK_TEXT = '* bench\n.include "models/a.spice"\nr1 src out 1k\nc1 out 0 1p\n.end\n'


def write_models(root, resistance="1k"):
    """Writes models/a.spice, which includes models/deep/b.spice, plus a decoy deep/b.spice beside the deck."""
    (root / "models" / "deep").mkdir(parents=True, exist_ok=True)
    (root / "deep").mkdir(exist_ok=True)
    (root / "models" / "a.spice").write_text('* level one\n.include "deep/b.spice"\n')
    (root / "models" / "deep" / "b.spice").write_text(f"* level two\n.param load_resistance = {resistance}\n")
    (root / "deep" / "b.spice").write_text("* decoy beside the deck\n")
    return root / "models" / "deep" / "b.spice"


def measures():
    return [Delay("d", "src", "rise", "out", "rise", 1.0, 0.0, 5e-9), Slew("s", "out", "rise", 1.0, 0.0, 5e-9)]


def key_inputs(root):
    return {
        "deck_text": DECK_TEXT,
        "includes": included_files(DECK_TEXT, root),
        "commands": ["alter c1 = 1p", "tran 1e-12 5e-09 0 1e-12", "limit 10000"],
        "measures": measures(),
        "init_text": INIT_TEXT,
        "version": "45",
    }


def count_entries(root):
    return len([path for path in Path(root).rglob("*") if path.is_file()])


# Keys
def test_unchanged_point_gives_the_same_key_and_a_hit(tmp_path):
    write_models(tmp_path)
    first = point_key(**key_inputs(tmp_path))
    second = point_key(**key_inputs(tmp_path))
    assert first == second and len(first) == 64

    cache = Cache(tmp_path / "cache")
    assert cache.get(first) is None
    cache.put(first, {"d": 1.5e-10, "s": 2e-10}, "deck bench, point p")
    assert cache.get(second) == {"d": 1.5e-10, "s": 2e-10}
    assert (cache.hits, cache.misses) == (1, 1)


def test_each_input_changes_the_key_and_misses(tmp_path):
    b_file = write_models(tmp_path)
    base = key_inputs(tmp_path)
    base_key = point_key(**base)
    cache = Cache(tmp_path / "cache")
    cache.put(base_key, {"d": 1.0})

    # Build one changed input at a time
    variants = {
        "alter command": dict(base, commands=["alter c1 = 2p"] + base["commands"][1:]),
        "limit": dict(base, commands=base["commands"][:2] + ["limit 9999"]),
        "deck text": dict(base, deck_text=DECK_TEXT.replace("1k", "2k")),
        "measure window": dict(base, measures=[measures()[0], Slew("s", "out", "rise", 1.0, 0.0, 6e-9)]),
        "init text": dict(base, init_text=INIT_TEXT + "set num_threads=2\n"),
        "ngspice version": dict(base, version="44"),
    }
    b_file.write_text("* level two\n.param load_resistance = 2k\n")
    variants["model file two levels deep"] = dict(base, includes=included_files(DECK_TEXT, tmp_path))

    keys = {}
    for name, inputs in variants.items():
        keys[name] = point_key(**inputs)
        print(f"{name}: {keys[name][:12]}")
        assert keys[name] != base_key, name
        assert cache.get(keys[name]) is None, name
    assert len(set(keys.values())) == len(keys)
    assert cache.misses == len(variants) and cache.hits == 0
    assert cache.get(base_key) == {"d": 1.0}


def test_damaged_entries_are_misses(tmp_path):
    cache = Cache(tmp_path / "cache")
    key = point_key(DECK_TEXT, {}, ["op"], [], INIT_TEXT, "45")
    cache.put(key, {"d": 1.0}, "deck bench, point p")
    entry = next(path for path in (tmp_path / "cache").rglob("*.json"))
    good = entry.read_text()

    damaged = {
        "truncated": good[: len(good) // 2].encode(),
        "empty": b"",
        "binary": bytes(range(256)),
        "a list": b"[]",
        "null": b"null",
        "no values": json.dumps({"about": "deck bench"}).encode(),
        "null values": json.dumps({"about": "deck bench", "values": None}).encode(),
        "list values": json.dumps({"about": "deck bench", "values": [1.0]}).encode(),
    }
    for name, content in damaged.items():
        print(f"entry {name}")
        entry.write_bytes(content)
        misses = cache.misses
        assert cache.get(key) is None, name
        assert cache.misses == misses + 1, name
    assert cache.hits == 0

    # Check a new put repairs the entry
    cache.put(key, {"d": 1.0})
    assert cache.get(key) == {"d": 1.0}


def test_put_leaves_no_temporary_file(tmp_path):
    cache = Cache(tmp_path / "cache")
    for index in range(3):
        cache.put(point_key(DECK_TEXT, {}, [f"alter c1 = {index}p"], [], INIT_TEXT, "45"), {"d": float(index)})
    assert count_entries(tmp_path / "cache") == 3
    assert not list((tmp_path / "cache").rglob("*.tmp"))


def test_no_cache_never_hits():
    cache = NoCache()
    cache.put("0" * 64, {"d": 1.0})
    assert cache.get("0" * 64) is None


# Includes
def test_includes_two_levels_relative_to_the_including_file(tmp_path):
    b_file = write_models(tmp_path)
    found = included_files(DECK_TEXT, tmp_path)
    print("\n".join(found))
    assert sorted(Path(path).resolve() for path in found) == sorted(
        [(tmp_path / "models" / "a.spice").resolve(), b_file.resolve()]
    )
    assert (tmp_path / "deep" / "b.spice").resolve() not in [Path(path).resolve() for path in found]

    # Check an edit two levels down changes that file's hash only
    b_file.write_text("* level two\n.param load_resistance = 2k\n")
    edited = included_files(DECK_TEXT, tmp_path)
    changed = [path for path in found if found[path] != edited[path]]
    assert [Path(path).resolve() for path in changed] == [b_file.resolve()]


def test_include_forms(tmp_path):
    for name in ("double.spice", "single.spice", "bare.spice", "short.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    text = "\n".join(
        [
            '.include "double.spice"',
            ".INCLUDE 'single.spice'",
            ".include bare.spice",
            '  .inc "short.spice"',
            "* .include missing_in_a_comment.spice",
        ]
    )
    found = included_files(text, tmp_path)
    assert sorted(Path(path).name for path in found) == ["bare.spice", "double.spice", "short.spice", "single.spice"]


def test_lib_section_follows_only_the_named_section(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "models.lib").write_text(
        "* corner library\n"
        ".lib tt\n"
        '.include "tt_params.spice"\n'
        '.lib "models.lib" common\n'
        ".endl tt\n"
        "\n"
        ".lib ff\n"
        '.include "ff_params_absent.spice"\n'
        ".endl ff\n"
        "\n"
        ".lib common\n"
        '.include "sub/devices.spice"\n'
        ".endl common\n"
    )
    (tmp_path / "lib" / "tt_params.spice").write_text(".param corner = 0\n")
    (tmp_path / "lib" / "sub").mkdir()
    (tmp_path / "lib" / "sub" / "devices.spice").write_text("* devices\n")

    found = included_files('.lib "lib/models.lib" tt\n', tmp_path)
    names = sorted(Path(path).relative_to(tmp_path).as_posix() for path in found)
    print(names)
    assert names == ["lib/models.lib", "lib/sub/devices.spice", "lib/tt_params.spice"]

    # Check the section name is matched without regard to case
    assert included_files('.LIB "lib/models.lib" TT\n', tmp_path) == found

    # Check the ff section reaches its missing file
    with pytest.raises(DeckError, match="ff_params_absent.spice"):
        included_files('.lib "lib/models.lib" ff\n', tmp_path)

    with pytest.raises(DeckError, match="section ss is missing"):
        included_files('.lib "lib/models.lib" ss\n', tmp_path)


def test_missing_includes_raise_deck_error(tmp_path):
    with pytest.raises(DeckError, match="the deck includes .*absent.spice, which does not exist"):
        included_files('.include "absent.spice"\n', tmp_path)

    # Check a missing file two levels down names the file that includes it
    write_models(tmp_path)
    (tmp_path / "models" / "deep" / "b.spice").unlink()
    with pytest.raises(DeckError, match="a.spice includes .*b.spice, which does not exist"):
        included_files(DECK_TEXT, tmp_path)

    with pytest.raises(DeckError, match="absent.lib"):
        included_files('.lib "absent.lib" tt\n', tmp_path)


def test_include_cycle_ends(tmp_path):
    (tmp_path / "a.spice").write_text('.include "b.spice"\n')
    (tmp_path / "b.spice").write_text('.include "a.spice"\n')
    found = included_files('.include "a.spice"\n', tmp_path)
    assert sorted(Path(path).name for path in found) == ["a.spice", "b.spice"]


def test_kit_library_section(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; this test reads the sky130A device library")
    library = kit.model_library()
    found = included_files(f'.lib "{library}" tt\n', tmp_path)
    names = [Path(path).relative_to(library.parent).as_posix() for path in found]
    print(f"tt section reaches {len(names)} files")
    assert "continuous/parameters_fet_tt.spice" in names
    assert "corners/tt.spice" in names
    assert not any("_ff" in name or name.startswith("corners/ff") for name in names)


# Cache through sessions
def run_cached_sessions(root):
    from ketline.spice.session import Point, Session, tran

    root = Path(root)
    b_file = write_models(root)
    template = string.Template((CASES / "included.sp").read_text())
    deck = Deck("included", template.substitute(models="../models/a.spice"), {"models": "a.spice"})
    cache = Cache(root / "cache")
    point = Point("r from b.spice", tran(5e-12, 5e-9, 5e-12), 100_000, measures())
    steps = []

    def step(name, session, values):
        steps.append({"step": name, "values": values, "simulated": session.simulated, "hits": cache.hits,
                      "misses": cache.misses, "entries": count_entries(root / "cache")})
        print(steps[-1])

    # Run the point, then again in a new session
    with Session(deck, root / "run", cache) as session:
        step("first", session, session.run(point))
    with Session(deck, root / "run", cache) as session:
        step("unchanged", session, session.run(point))
        altered = Point(point.label, point.analysis, point.limit, point.measures, ["alter c1 = 2p"])
        step("alter", session, session.run(altered))

    # Edit the model file two levels down
    b_file.write_text("* level two\n.param load_resistance = 2k\n")
    with Session(deck, root / "run", cache) as session:
        step("edited b.spice", session, session.run(point))
        key = session.key(point)

    # Damage the last entry
    entry = root / "cache" / key[:2] / f"{key}.json"
    entry.write_text(entry.read_text()[:20])
    with Session(deck, root / "run", cache) as session:
        step("damaged", session, session.run(point))
    steps.append({"repaired": json.loads(entry.read_text())["values"]})
    return steps


@pytest.mark.spice
def test_cache_through_sessions(tmp_path):
    steps = in_fresh_process(run_cached_sessions, str(tmp_path))
    first, unchanged, altered, edited, damaged, repaired = steps
    hand = 0.693e-9

    assert first["simulated"] == 1 and first["misses"] == 1 and first["entries"] == 1
    assert first["values"]["d"] == pytest.approx(hand, rel=0.01)

    # Check an unchanged point is read back, not simulated
    assert unchanged["simulated"] == 0 and unchanged["hits"] == 1
    assert unchanged["values"] == first["values"]

    # Check the alter and the edit each miss and simulate
    assert altered["simulated"] == 1 and altered["misses"] == 2 and altered["entries"] == 2
    assert altered["values"]["d"] == pytest.approx(2 * hand, rel=0.01)
    assert edited["simulated"] == 1 and edited["misses"] == 3 and edited["entries"] == 3
    assert edited["values"]["d"] == pytest.approx(2 * hand, rel=0.01)

    # Check the damaged entry is simulated again and rewritten
    assert damaged["simulated"] == 1 and damaged["misses"] == 4 and damaged["hits"] == 1
    assert damaged["entries"] == 3
    assert repaired["repaired"] == damaged["values"] == edited["values"]
