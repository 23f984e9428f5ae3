# Shared test fixtures

import pytest

from sc12t.charz import config


@pytest.fixture(scope="module")
def settings():
    return config.settings()


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in config.corners() if corner.process == "tt")
