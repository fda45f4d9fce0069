"""Shared fixtures: one run of the library flow per test session (nothing reused from earlier
runs: the flow rebuilds every cell from its lab sources into build/)."""
import functools

import pytest

from avantlatch import flow


@functools.lru_cache(maxsize=None)
def build_library() -> dict:
    """The library flow, once per test session (tests that only need the kit reference cells'
    characterization, which the flow also does, take it from here instead of running it again)."""
    return flow.run(flow.EVERYTHING, flow.BUILD)


@pytest.fixture(scope="session")
def library_build():
    """Layouts, kit DRC (cells, abutment array, primitive gallery), kit LVS, PEX, the function
    check of every extracted cell at both corners, characterization and the views."""
    return build_library()
