"""The once-a-session run helper of conftest.py."""

import pytest


def test_second_call_reads_the_first_result(shared_run):
    calls = []

    def make(folder):
        calls.append(folder)
        (folder / "out.txt").write_text("x")
        return {"value": 3}

    first = shared_run("helper_probe", make)
    second = shared_run("helper_probe", make)
    assert first == second == {"value": 3}
    assert len(calls) == 1
    assert (calls[0] / "out.txt").read_text() == "x"


def test_failed_make_leaves_no_result(shared_run):
    def broken(folder):
        raise RuntimeError("planted")

    for _ in range(2):
        with pytest.raises(RuntimeError, match="planted"):
            shared_run("helper_broken", broken)
