"""Start-up bench with the reference current removed."""
import re

from benchrun import run_bench


def remove_iref(folder):
    fixture = folder / "benches" / "fixture.spice"
    text = fixture.read_text()
    edited = re.sub(r"^iref iref 0 100u$", "* reference removed", text, flags=re.M)
    assert edited != text, "the fixture has no iref sink to remove"
    fixture.write_text(edited)


def test_dead_oscillator_prints_999(tmp_path):
    figures, log, post = run_bench("startup", tmp_path, edit=remove_iref)
    print(post.stdout, post.stderr)
    assert figures.get("t90_ns") == 999
    assert figures.get("clock_valid_ns") == 999
