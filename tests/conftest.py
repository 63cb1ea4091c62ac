import os

import pytest


@pytest.fixture
def typical(monkeypatch):
    """The typical corner from the project's own header, whatever signoff's environment holds."""
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    monkeypatch.setenv("FABRICPLL_CORNER", "typical")
