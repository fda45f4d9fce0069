"""Shared fixtures: one run of the library flow per test session (nothing reused from earlier
runs: the flow rebuilds every cell from its lab sources into build/)."""
import pytest

from avantlatch import flow


@pytest.fixture(scope="session")
def library_build():
    """Layouts, kit DRC (cells, abutment array, primitive gallery), kit LVS, PEX, the function
    check of every extracted cell at both corners, characterization and the views."""
    return flow.run(flow.EVERYTHING, flow.BUILD)
