import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("detect", ROOT / "benches" / "detect.py")
detect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detect)


# SETTINGS

def test_settings_need_every_path(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.62"}
    bench = detect.settings(environment)
    assert bench["vdd"] == 1.62
    assert bench["netlist"] == netlist

    with pytest.raises(detect.BenchError, match="SIGNOFF_NETLIST"):
        detect.settings({key: value for key, value in environment.items() if key != "SIGNOFF_NETLIST"})
    with pytest.raises(detect.BenchError, match="does not exist"):
        detect.settings(environment | {"SIGNOFF_HEADER": str(tmp_path / "missing.spice")})
    with pytest.raises(detect.BenchError, match="not a number"):
        detect.settings(environment | {"SIGNOFF_VDD": "1.8V"})


def test_header_options_drop_the_seed():
    text = ".param vdd=1.8\n.option seed=10002 method=gear trtol=1\n.options reltol=1e-4\n.temp 27\n"
    assert detect.header_options(text) == "method=gear trtol=1 reltol=1e-4"
    assert detect.header_options(".option seed=1 \n") == ""


def test_kit_subcircuits_cut_whole_blocks():
    text = (".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a b c d nfet\n.ends\n\n"
            ".subckt sky130_fd_sc_hd__buf_12 A VGND VNB VPB VPWR X\nX0 e f g h nfet\n.ends\n")
    found = detect.kit_subcircuits(text, ["sky130_fd_sc_hd__buf_1"])
    assert "X0 a b c d nfet" in found
    assert "buf_12" not in found
    with pytest.raises(detect.BenchError, match="buf_2 is defined 0 times"):
        detect.kit_subcircuits(text, ["sky130_fd_sc_hd__buf_2"])


# LOGS

def test_sections_split_by_state():
    found = detect.sections((CASES / "detect_sections.log").read_text())
    assert list(found) == ["p12_base", "0_ref1", "0_ref2"]
    assert found["0_ref2"] == {"fin": pytest.approx(2.145599e-09), "sin": pytest.approx(1.851871e-09)}
    assert "reltol" not in found["p12_base"]


def test_sections_refuse_garbled_values():
    with pytest.raises(detect.BenchError, match="no value"):
        detect.sections("state 0_base\nfin = failed\n")
    with pytest.raises(detect.BenchError, match="nan"):
        detect.sections("state 0_base\nfin = nan\n")
    with pytest.raises(detect.BenchError, match="twice"):
        detect.sections("state 0_base\nfin = 1e-9\nfin = 2e-9\n")
    with pytest.raises(detect.BenchError, match="appears twice"):
        detect.sections("state 0_base\nstate 0_base\n")


def test_need_names_the_missing_values():
    assert detect.need({"fin": 1.0, "sin": 2.0}, ["sin", "fin"], "x") == [2.0, 1.0]
    with pytest.raises(detect.BenchError, match="p12_base: no value for sin"):
        detect.need({"fin": 1.0}, ["fin", "sin"], "p12_base")


def test_log_errors():
    text = ("Warning: redefinition of .subckt fast_element, ignored\n"
            " meas tran f12 when v(xdut.xchain.f12)=0.9 rise=1 failed!\n"
            "Error: measure  q1  find(AT) : out of interval\n"
            "f1 = 3.0e-10\n")
    found = detect.log_errors(text)
    assert len(found) == 2
    assert found[0].startswith("meas tran f12")
    assert detect.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert detect.log_errors("Warning: redefinition of .subckt fast_element, ignored\n") == []


def test_redefinitions():
    text = (CASES / "detect_sections.log").read_text()
    assert detect.redefinitions(text) == {"fast_element", "tap_buffer"}
    with pytest.raises(detect.BenchError, match="unexpected"):
        detect.redefinitions("Warning: redefinition of .model nfet, replaced\n")


# NOISE FILES

def test_read_noise_and_band():
    frequency, density = detect.read_noise(CASES / "detect_noise.txt")
    assert frequency.size == 201
    # 1 uV/sqrt(Hz) from 1 GHz to 100 GHz: 1e-6 * sqrt(9.9e10)
    assert detect.band_rms(frequency, density, (1e9, 1e11)) == pytest.approx(1e-6 * np.sqrt(9.9e10), rel=1e-9)


def test_band_needs_points(tmp_path):
    frequency, density = detect.read_noise(CASES / "detect_noise_short.txt")
    with pytest.raises(detect.BenchError, match="only 3 noise points"):
        detect.band_rms(frequency, density, (1e6, 1e9))


def test_noise_must_be_positive(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e6 1e-6\n 1e7 0\n 1e8 1e-6\n")
    with pytest.raises(detect.BenchError, match="zero or negative"):
        detect.read_noise(path)
    path.write_text(" 1e6 1e-6\n 1e7\n")
    with pytest.raises(ValueError):
        detect.read_noise(path)


def test_trip_point_check():
    detect.check_trip({"trip": 0.9011, "out_op": 0.8999}, "fast", 1.8)
    with pytest.raises(detect.BenchError, match="not at its trip point"):
        detect.check_trip({"trip": 0.9011, "out_op": 1.2}, "slow", 1.8)
    with pytest.raises(detect.BenchError, match="rx noise: no value for out_op"):
        detect.check_trip({"trip": 0.9011}, "rx", 1.8)
