import pytest

from attune.model import ModelError, mismatches
from attune.topology import srpl_xor2


def test_xor2_network_matches_function():
    assert mismatches("srpl_xor2") == []


def test_swapped_pass_and_control_fails():
    networks = {node: list(branches) for node, branches in srpl_xor2().networks.items()}
    control, source = networks["L"][0]
    networks["L"][0] = (source, control)
    assert mismatches("srpl_xor2", networks)


def test_garbled_network_fails():
    with pytest.raises(ModelError):
        mismatches("srpl_xor2", {"Y": [("B_N",)], "Y_N": []})
    with pytest.raises(ModelError):
        mismatches("srpl_xor2", {"Y": [("B_N", "Q")]})
    with pytest.raises(ModelError):
        mismatches("srpl_xor2", {})
