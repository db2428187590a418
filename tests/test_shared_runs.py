# ==============================================================================
# test_shared_runs.py  decks kept by their key and copied, not simulated again
# ==============================================================================
import concurrent.futures
import json

import pytest

from biaxo import spice

CELL = """* cell for bench {bench}
.subckt divider top mid bot
r1 top mid {r1}
r2 mid bot 1k
.ends divider
"""

DECK = """* shared-run test deck
.include {cells}
v1 top 0 pulse(0 1 0 10p 10p 1n 2n)
x1 top mid 0 divider
.control
tran 10p 2n
wrdata out.txt v(mid)
meas tran vmid find v(mid) at=1n
rusage totiter traniter tranpoints
.endc
.end
"""


def folder_with_cell(base, bench, r1="1k"):
    folder = base / bench
    folder.mkdir()
    (folder / "cells.spice").write_text(CELL.format(bench=bench, r1=r1))
    spice.spiceinit(folder)
    return folder


def deck(folder):
    return DECK.format(cells=folder / "cells.spice")


def vmid(log):
    return float(log.split("vmid")[1].split("=")[1].split()[0])


def test_second_run_is_copied_and_equal(tmp_path):
    shared = tmp_path / "shared"
    first_folder = folder_with_cell(tmp_path, "lane")
    second_folder = folder_with_cell(tmp_path, "model")   # differs only in its comment line
    first = spice.run(first_folder, "d", deck(first_folder), shared, ("out.txt",))
    second = spice.run(second_folder, "d", deck(second_folder), shared, ("out.txt",))
    assert not first.reused and second.reused
    assert vmid(first.log) == pytest.approx(0.5, abs=1e-3)   # 1k over 1k
    assert (second_folder / "out.txt").read_text() == (first_folder / "out.txt").read_text()
    assert second.cpu_s == pytest.approx(first.cpu_s)
    assert second.points == first.points > 0
    assert (second_folder / "d.sp").is_file()


def test_changed_cell_is_simulated_again(tmp_path):
    shared = tmp_path / "shared"
    first_folder = folder_with_cell(tmp_path, "a")
    other_folder = folder_with_cell(tmp_path, "b", r1="3k")
    first = spice.run(first_folder, "d", deck(first_folder), shared, ("out.txt",))
    other = spice.run(other_folder, "d", deck(other_folder), shared, ("out.txt",))
    assert not other.reused
    assert vmid(first.log) == pytest.approx(0.5, abs=1e-3)
    assert vmid(other.log) == pytest.approx(0.25, abs=1e-3)   # 1k under 3k, not 3k under 1k
    assert spice.deck_key(first_folder, deck(first_folder)) != \
        spice.deck_key(other_folder, deck(other_folder))


def test_changed_deck_and_corner_give_new_keys(tmp_path):
    folder = folder_with_cell(tmp_path, "a")
    text = deck(folder)
    assert spice.deck_key(folder, text) != spice.deck_key(folder, text.replace("2n\n", "3n\n"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    assert spice.deck_key(folder, text) != spice.deck_key(folder_with_cell(tmp_path, "b"), text)


def test_garbled_kept_file_is_simulated_again(tmp_path):
    shared = tmp_path / "shared"
    first_folder = folder_with_cell(tmp_path, "a")
    spice.run(first_folder, "d", deck(first_folder), shared, ("out.txt",))
    key = spice.deck_key(first_folder, deck(first_folder))
    (shared / key / "out.txt").write_text("garbled\n")
    second_folder = folder_with_cell(tmp_path, "b")
    second = spice.run(second_folder, "d", deck(second_folder), shared, ("out.txt",))
    assert not second.reused
    assert (second_folder / "out.txt").read_text() == (first_folder / "out.txt").read_text()


def test_missing_record_is_simulated_again(tmp_path):
    shared = tmp_path / "shared"
    first_folder = folder_with_cell(tmp_path, "a")
    spice.run(first_folder, "d", deck(first_folder), shared, ("out.txt",))
    key = spice.deck_key(first_folder, deck(first_folder))
    record = json.loads((shared / key / "run.json").read_text())
    del record["files"]["out.txt"]
    (shared / key / "run.json").write_text(json.dumps(record))
    second_folder = folder_with_cell(tmp_path, "b")
    assert not spice.run(second_folder, "d", deck(second_folder), shared, ("out.txt",)).reused


def test_failed_deck_is_not_kept(tmp_path):
    shared = tmp_path / "shared"
    folder = folder_with_cell(tmp_path, "a")
    broken = deck(folder).replace("x1 top mid 0 divider", "x1 top mid 0 nosuchcell")
    for _ in range(2):
        with pytest.raises(spice.SpiceError):
            spice.run(folder, "d", broken, shared, ("out.txt",))
    assert not (shared / spice.deck_key(folder, broken)).exists()


def test_output_not_written_fails(tmp_path):
    folder = folder_with_cell(tmp_path, "a")
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.run(folder, "d", deck(folder), tmp_path / "shared", ("other.txt",))


def test_missing_include_fails(tmp_path):
    folder = folder_with_cell(tmp_path, "a")
    text = deck(folder).replace("cells.spice", "absent.spice")
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(folder, "d", text, tmp_path / "shared", ("out.txt",))


def test_runs_at_once_simulate_once(tmp_path):
    shared = tmp_path / "shared"
    folders = [folder_with_cell(tmp_path, name) for name in ("a", "b", "c")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = list(pool.map(lambda f: spice.run(f, "d", deck(f), shared, ("out.txt",)), folders))
    assert sorted(run.reused for run in runs) == [False, True, True]
    assert len({(f / "out.txt").read_text() for f in folders}) == 1


def test_unread_parameter_is_left_out_of_the_key(tmp_path):
    keys = []
    for duty in (42, 58):
        folder = folder_with_cell(tmp_path, f"dcc{duty}")
        (folder / "header.spice").write_text(f"* tt duty_in={duty}\n.param duty_in={duty}\n")
        text = deck(folder).replace(".include", f".include {folder / 'header.spice'}\n.include")
        keys.append((spice.deck_key(folder, text, ("duty_in",)), spice.deck_key(folder, text)))
    assert keys[0][0] == keys[1][0]      # left out, the two points share a key
    assert keys[0][1] != keys[1][1]      # kept in, they do not


def test_unread_parameter_that_the_deck_reads_fails(tmp_path):
    folder = folder_with_cell(tmp_path, "a")
    (folder / "header.spice").write_text(".param duty_in=42\n")
    text = deck(folder).replace(".include", f".include {folder / 'header.spice'}\n.include")
    read = text.replace("pulse(0 1 0 10p 10p 1n 2n)", "pulse(0 1 0 10p 10p {duty_in*1e-11} 2n)")
    with pytest.raises(spice.SpiceError, match="reads duty_in"):
        spice.run(folder, "d", read, tmp_path / "shared", ("out.txt",), ("duty_in",))
