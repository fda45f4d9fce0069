"""Shared fixtures: one run of the library flow per test session (nothing reused from earlier
runs: the flow rebuilds every cell from its lab sources into build/)."""
import pytest

from avantlatch import flow


@pytest.fixture(scope="session")
def library_build():
    """Layouts, kit DRC (cells, abutment array, primitive gallery), kit LVS and PEX of every cell."""
    return flow.run(["signoff", "pex"], flow.BUILD)
