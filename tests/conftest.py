import os

import pytest


@pytest.fixture(scope="session", autouse=True)
def run_folder(tmp_path_factory):
    """A run folder for the tests' ngspice runs, as signoff gives each bench."""
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(tmp_path_factory.getbasetemp())
    yield
    if saved is None:
        os.environ.pop("SIGNOFF_DIR", None)
    else:
        os.environ["SIGNOFF_DIR"] = saved
