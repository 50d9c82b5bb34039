import re
import shutil
from pathlib import Path

CASES = Path(__file__).resolve().parents[1] / "cases" / "timepoints"
LINE = re.compile(r"^(\w+) decks=(\d+) accepted=(\d+) rejected=(\d+)$")


def place(folder, name, *extra):
    """A bench's run folder as signoff leaves it: the deck beside its run log."""
    folder.mkdir(parents=True)
    for file in (name, *extra):
        shutil.copy(CASES / file, folder / file)
    (folder / "run.log").write_text("")


def counts(result):
    assert result.returncode == 0, result.stderr
    match = LINE.match(result.stdout.strip())
    assert match, result.stdout
    return match.group(1), int(match.group(2)), int(match.group(3)), int(match.group(4))


def test_included_control_section_is_counted_as_its_own(run, tmp_path):
    place(tmp_path / "own" / "spec" / "a", "rc.sp")
    place(tmp_path / "included" / "spec" / "a", "rc_included.sp", "control.inc")
    own = counts(run("timepoints", "rc", tmp_path / "own"))
    included = counts(run("timepoints", "rc", tmp_path / "included"))
    assert own[1] == included[1] == 1
    assert own[2] > 0
    assert own[2:] == included[2:]


def test_counts_add_over_decks(run, tmp_path):
    place(tmp_path / "one" / "a", "rc.sp")
    place(tmp_path / "two" / "a", "rc.sp")
    place(tmp_path / "two" / "b", "rc_included.sp", "control.inc")
    one = counts(run("timepoints", "rc", tmp_path / "one"))
    two = counts(run("timepoints", "rc", tmp_path / "two"))
    assert two[1] == 2
    assert two[2] == 2 * one[2] and two[3] == 2 * one[3]


def test_deck_without_run_log_is_not_a_deck(run, tmp_path):
    (tmp_path / "run" / "a").mkdir(parents=True)
    shutil.copy(CASES / "rc.sp", tmp_path / "run" / "a" / "rc.sp")
    result = run("timepoints", "rc", tmp_path / "run")
    assert result.returncode != 0
    assert "no deck" in result.stderr


def test_failing_deck_fails(run, tmp_path):
    place(tmp_path / "run" / "a", "broken.sp")
    result = run("timepoints", "broken", tmp_path / "run")
    assert result.returncode != 0
