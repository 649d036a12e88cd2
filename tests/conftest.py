import pytest

from agedlib.kit import Conventions, Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def corner(kit):
    return kit.corner("tt")


@pytest.fixture(scope="session")
def header(kit):
    return kit.header("tt")


@pytest.fixture(scope="session")
def conventions(header, corner):
    return Conventions.from_header(header, corner)
