"""Runs that several test modules share, made once per session however many xdist workers there are."""

import fcntl
import pickle

import pytest


@pytest.fixture(scope="session")
def shared_folder(tmp_path_factory, worker_id):
    # xdist gives each worker its own base folder under one session folder
    base = tmp_path_factory.getbasetemp()
    root = (base if worker_id == "master" else base.parent) / "shared"
    root.mkdir(parents=True, exist_ok=True)
    return root


@pytest.fixture(scope="session")
def shared_run(shared_folder):
    """shared_run(name, make): make(folder)'s result, computed by the first worker that asks
    and read back by the others. The result must pickle. A make that raises leaves nothing,
    so the next worker that asks runs it again and fails the same way."""

    def run(name, make):
        folder = shared_folder / name
        result = shared_folder / f"{name}.pickle"
        with open(shared_folder / f"{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if result.exists():
                return pickle.loads(result.read_bytes())
            folder.mkdir(parents=True, exist_ok=True)
            value = make(folder)
            partial = result.with_suffix(".partial")
            partial.write_bytes(pickle.dumps(value))
            partial.rename(result)
            return value
    return run
