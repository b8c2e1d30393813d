import pytest

from glueswitch.rules import load_rules
from glueswitch.template import build_template


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def template(rules):
    return build_template(rules)
