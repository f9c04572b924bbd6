# Shared fixtures

import pytest

from tests.planted import ROOT, build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The GDS folder of one build of the whole library, shared by the tests that only read it."""
    return build(ROOT, tmp_path_factory.mktemp("build"))
