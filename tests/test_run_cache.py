import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arrhythmic_sizer import spice

DECK = "* one resistor\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"

# counts its runs, writes a record that depends on the deck, and fails on a deck that asks to
FAKE = """#!/bin/sh
if [ "$1" = -v ]; then echo "ngspice-fake 1"; exit 0; fi
echo run >> {count}
wc -c < "$2" > out.txt
echo "{{deck $2}}" > extra.txt
if grep -q exit_one "$2"; then exit 1; fi
if grep -q say_error "$2"; then echo "Error: no convergence"; fi
echo "ran $2"
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    count = tmp_path / "count"
    program = tools / "ngspice"
    program.write_text(FAKE.format(count=count))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return lambda: len(count.read_text().splitlines()) if count.exists() else 0


def outputs(folder):
    return {path.name: path.read_bytes() for path in sorted(Path(folder).iterdir())}


def entries(cache):
    return sorted(path.name for path in Path(cache).iterdir()) if Path(cache).exists() else []


def test_a_second_identical_run_is_taken_from_the_cache(tmp_path, fake):
    cache = tmp_path / "cache"
    first = spice.run(DECK, tmp_path / "a", "one", cache=cache)
    second = spice.run(DECK, tmp_path / "b", "one", cache=cache)
    assert fake() == 1
    assert second == first == "ran one.sp\n"
    assert outputs(tmp_path / "b") == outputs(tmp_path / "a")
    assert set(outputs(tmp_path / "b")) == {".spiceinit", "one.sp", "one.log", "out.txt",
                                            "extra.txt"}


def test_one_character_more_in_the_deck_is_a_miss(tmp_path, fake):
    cache = tmp_path / "cache"
    spice.run(DECK, tmp_path / "a", "one", cache=cache)
    spice.run(DECK.replace("1k", "1k0"), tmp_path / "b", "one", cache=cache)
    assert fake() == 2
    assert (tmp_path / "a" / "out.txt").read_text() != (tmp_path / "b" / "out.txt").read_text()
    assert len(entries(cache)) == 2


def test_another_run_name_is_a_miss(tmp_path, fake):
    cache = tmp_path / "cache"
    spice.run(DECK, tmp_path / "a", "one", cache=cache)
    spice.run(DECK, tmp_path / "b", "two", cache=cache)
    assert fake() == 2 and (tmp_path / "b" / "two.log").read_text() == "ran two.sp\n"


def test_a_touched_include_file_is_a_miss(tmp_path, fake):
    cache = tmp_path / "cache"
    models = tmp_path / "models.spice"
    models.write_text("* models\n")
    deck = f"* with models\n.include {models}\n.end\n"
    spice.run(deck, tmp_path / "a", cache=cache)
    spice.run(deck, tmp_path / "b", cache=cache)
    assert fake() == 1
    status = models.stat()
    os.utime(models, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    spice.run(deck, tmp_path / "c", cache=cache)
    assert fake() == 2


@pytest.mark.parametrize("deck, match", [("* exit_one\n.end\n", "exited with 1"),
                                         ("* say_error\n.end\n", "reported")])
def test_a_failing_run_is_not_stored(tmp_path, fake, deck, match):
    cache = tmp_path / "cache"
    for folder in ("a", "b"):
        with pytest.raises(spice.SimulationError, match=match):
            spice.run(deck, tmp_path / folder, cache=cache)
    assert fake() == 2
    assert entries(cache) == []


def damage(entry, how):
    files = entry / "files"
    if how == "truncated record":
        record = files / "out.txt"
        record.write_bytes(record.read_bytes()[:-1])
    elif how == "changed byte":
        record = files / "out.txt"
        data = bytearray(record.read_bytes())
        data[0] = ord("9") if data[0] != ord("9") else ord("8")
        record.write_bytes(bytes(data))
    elif how == "missing record":
        (files / "out.txt").unlink()
    elif how == "missing log":
        (files / "one.log").unlink()
    elif how == "missing manifest":
        (entry / "manifest.json").unlink()
    elif how == "garbled manifest":
        (entry / "manifest.json").write_text('{"files": [1, 2')
    elif how == "manifest of another run":
        manifest = json.loads((entry / "manifest.json").read_text())
        manifest["key"] = "0" * 64
        (entry / "manifest.json").write_text(json.dumps(manifest))
    elif how == "file name out of the folder":
        manifest = json.loads((entry / "manifest.json").read_text())
        manifest["files"]["../escaped.txt"] = manifest["files"]["out.txt"]
        (entry / "manifest.json").write_text(json.dumps(manifest))
    elif how == "empty entry":
        for path in files.iterdir():
            path.unlink()
        files.rmdir()
        (entry / "manifest.json").unlink()


@pytest.mark.parametrize("how", ["truncated record", "changed byte", "missing record",
                                 "missing log", "missing manifest", "garbled manifest",
                                 "manifest of another run", "file name out of the folder",
                                 "empty entry"])
def test_a_damaged_entry_is_run_again_and_replaced(tmp_path, fake, how, capsys):
    cache = tmp_path / "cache"
    spice.run(DECK, tmp_path / "a", "one", cache=cache)
    [key] = entries(cache)
    damage(cache / key, how)

    spice.run(DECK, tmp_path / "b", "one", cache=cache)
    assert fake() == 2
    assert "damaged" in capsys.readouterr().err
    assert outputs(tmp_path / "b") == outputs(tmp_path / "a")
    assert not (tmp_path / "escaped.txt").exists()

    spice.run(DECK, tmp_path / "c", "one", cache=cache)
    assert fake() == 2
    assert entries(cache) == [key]
    assert outputs(tmp_path / "c") == outputs(tmp_path / "a")


def test_a_stale_file_in_the_folder_is_not_stored(tmp_path, fake):
    cache = tmp_path / "cache"
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "stale.txt").write_text("from an earlier run\n")
    spice.run(DECK, tmp_path / "a", "one", cache=cache)
    [key] = entries(cache)
    assert sorted(p.name for p in (cache / key / "files").iterdir()) == ["extra.txt", "one.log",
                                                                          "out.txt"]


def test_workers_that_store_the_same_run_at_once_leave_one_whole_entry(tmp_path, fake):
    cache = tmp_path / "cache"
    folders = [tmp_path / f"run{index}" for index in range(6)]
    with spice.caching(cache) as counts, ThreadPoolExecutor(3) as pool:
        logs = list(pool.map(lambda folder: spice.run(DECK, folder, "one"), folders))
    assert logs == [logs[0]] * 6
    assert counts.runs + counts.hits == 6
    assert len(entries(cache)) == 1
    for folder in folders:
        assert outputs(folder) == outputs(folders[0])
    spice.run(DECK, tmp_path / "last", "one", cache=cache)
    assert fake() == counts.runs


def test_without_a_cache_folder_every_run_starts_ngspice(tmp_path, fake):
    spice.run(DECK, tmp_path / "a", "one")
    spice.run(DECK, tmp_path / "a", "one")
    assert fake() == 2
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a", "count", "tools"]


def test_a_caching_block_covers_its_runs_and_ends_with_them(tmp_path, fake):
    with spice.caching(tmp_path / "cache") as cache:
        spice.run(DECK, tmp_path / "a", "one")
        spice.run(DECK, tmp_path / "b", "one")
        with pytest.raises(spice.SimulationError, match="already open"):
            with spice.caching(tmp_path / "other"):
                pass
    assert (cache.runs, cache.hits) == (1, 1)
    spice.run(DECK, tmp_path / "c", "one")
    assert fake() == 2


def test_a_real_run_comes_back_from_the_cache_byte_for_byte(tmp_path):
    deck = ("* divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 dc 0\n.control\ndc v1 0 1 0.25\n"
            "wrdata divider.txt v(b)\n.endc\n.end\n")
    cache = tmp_path / "cache"
    with spice.caching(cache) as counts:
        first = spice.run(deck, tmp_path / "a", "divider")
        second = spice.run(deck, tmp_path / "b", "divider")
    assert (counts.runs, counts.hits) == (1, 1)
    assert second == first
    assert outputs(tmp_path / "b") == outputs(tmp_path / "a")
    level, values = spice.read_columns(tmp_path / "b" / "divider.txt", 1)
    assert values[-1, 0] == pytest.approx(0.75)
