import pytest

from pukeko import spicelog


def test_sections_split_by_state():
    text = ("Circuit: x\nreltol = 1e-3 is not inside a state\nstate p12_base\nfin                 =  2.217284e-09\n"
            "sin = 1.787198e-09\nNo. of Data Rows : 3641\nstate 0_ref1\nfin = 2.281004e-09\nstate end\n")
    found = spicelog.sections(text)
    assert list(found) == ["p12_base", "0_ref1"]
    assert found["p12_base"] == {"fin": pytest.approx(2.217284e-09), "sin": pytest.approx(1.787198e-09)}


def test_sections_refuse_garbled_or_cut_logs():
    with pytest.raises(ValueError, match="no value"):
        spicelog.sections("state a\nfin = failed\nstate end\n")
    with pytest.raises(ValueError, match="nan"):
        spicelog.sections("state a\nfin = nan\nstate end\n")
    with pytest.raises(ValueError, match="twice"):
        spicelog.sections("state a\nfin = 1e-9\nfin = 2e-9\nstate end\n")
    with pytest.raises(ValueError, match="appears twice"):
        spicelog.sections("state a\nstate a\nstate end\n")
    with pytest.raises(ValueError, match="stops inside state b"):
        spicelog.sections("state a\nstate b\nfin = 1e-9\n")


def test_errors():
    text = ("Warning: redefinition of .subckt fast_element, ignored\n"
            " meas tran f12 when v(xdut.xchain.f12)=0.9 rise=1 failed!\n"
            "Note: Transient op started\n"
            "f1 = 3.0e-10\n")
    found = spicelog.errors(text)
    assert len(found) == 3
    assert spicelog.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spicelog.errors("f1 = 3e-10\nNote: Dynamic gmin stepping completed\n") == []


def test_need_names_the_missing_values():
    assert spicelog.need({"fin": 1.0, "sin": 2.0}, ["sin", "fin"], "x") == [2.0, 1.0]
    with pytest.raises(ValueError, match="p12_base: no value for sin"):
        spicelog.need({"fin": 1.0}, ["fin", "sin"], "p12_base")
