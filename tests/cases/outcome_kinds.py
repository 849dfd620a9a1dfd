"""Deliberate test bug, used only by the tests (never part of the product).

Planted for tests/test_7_unmet.py: one test of each outcome the run's record (knurl.reports.outcomes)
must keep, with its reason. The suite does not collect this file (its name does not start with
test_); test_7_unmet runs it in a pytest session of its own, once plainly and once as CI does."""
import pytest


def test_passes():
    pass


def test_passes_with_a_miss(request):
    """As the damage suite does with a damage no gate caught: listed, not failed."""
    request.node.user_properties.append(("misses", ["planted miss: a damage no gate caught"]))


def test_fails():
    assert 1 == 2, "planted failure"


def test_skips():
    pytest.skip("planted skip")


@pytest.mark.xfail(reason="planted xfail", strict=True)
def test_xfails():
    assert False


def test_left_out_by_k():
    pass


def test_left_out_by_deselect():
    pass
