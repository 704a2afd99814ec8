import pytest

from conftest import ROOT
from goovan_bench import junction

GOOD = "Nd vbp vbp vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=400  $ diode\n"


def test_every_device_follows_the_rule():
    assert junction.tree_faults(ROOT) == []


def test_a_device_on_the_rule_passes():
    assert junction.faults(GOOD) == []
    assert junction.faults("Nx a b c d nmos_lvt nfin=1 l=21n asej=1.458e-15 adej=1458a psej=54e-9 pdej=54n") == []


@pytest.mark.parametrize("line", [
    "Nx a b c d nmos_lvt nfin=2 l=21n",
    "Nx a b c d nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n",
    "Nx a b c d nmos_lvt nfin=2 l=21n asej=1458a adej=2916a psej=108n pdej=108n",
    "Nx a b c d nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=216n pdej=108n",
    "Nx a b c d nmos_lvt nfin=4 l=21n asej=2916a adej=2916a psej=108n pdej=108n",
    "Nx a b c d pmos_lvt l=21n asej=2916a adej=2916a psej=108n pdej=108n",
])
def test_a_missing_or_wrong_value_fails(line):
    assert junction.faults(line)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        junction.faults("Nx a b c d nmos_lvt nfin=2 l=21n asej=2916x adej=2916a psej=108n pdej=108n")


def test_the_rule_is_the_fin_and_gate_pitch():
    assert junction.AREA_PER_FIN == pytest.approx(1458e-18)
    assert junction.PERIMETER_PER_FIN == pytest.approx(54e-9)
