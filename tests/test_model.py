import pytest

from attune.model import ModelError, mismatches
from attune.topology import srpl_fa, srpl_xor2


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


def test_fa_network_matches_function():
    assert mismatches("srpl_fa") == []
    assert mismatches("srpl_fa_unbuffered") == []
    assert mismatches("srpl_fa_two_level") == []


def test_fa_swapped_pass_and_control_fails():
    networks = {node: list(branches) for node, branches in srpl_fa().networks.items()}
    control, source = networks["H"][0]
    networks["H"][0] = (source, control)
    assert mismatches("srpl_fa", networks)


def test_fa_carry_from_wrong_input_fails():
    networks = {node: list(branches) for node, branches in srpl_fa().networks.items()}
    networks["CL"][0] = ("H_N", "B_N")
    assert mismatches("srpl_fa", networks)
