import importlib.util

import pytest

from komet import spice

ROOT = spice.ROOT
CASE = ROOT / "tests/cases/split_gates_small.v"


def splitter():
    spec = importlib.util.spec_from_file_location("split_gates", ROOT / "logic/split_gates.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def narrow(module, monkeypatch):
    monkeypatch.setattr(module, "WORDS", [("coarse", 1), ("fine", 1)])
    return module


def test_clocked_cells_and_decoder_are_parted(monkeypatch):
    print("splitting a two-register netlist into its clocked cells and its decoder")
    module = narrow(splitter(), monkeypatch)
    clocked, decoder, registers, reset, gated = module.split(module.read_instances(CASE))
    assert sorted(cell for cell, _, _ in clocked) == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1",
                                                        "sky130_fd_sc_hd__dlclkp_1"]
    assert sorted(cell for cell, _, _ in decoder) == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1",
                                                        "sky130_fd_sc_hd__nand2_1"]
    assert registers == {"coarse_q[0]": "coarse_q[0]", "fine_q[0]": "fine_q[0]"}
    assert reset == {"coarse_q[0]": 0, "fine_q[0]": 1}
    assert gated == "gated_clk"


def test_a_decoder_cell_on_a_word_input_fails(monkeypatch, tmp_path):
    print("splitting a netlist whose decoder reads a word bit ahead of its register")
    module = narrow(splitter(), monkeypatch)
    case = tmp_path / "early.v"
    case.write_text(CASE.read_text().replace(".A(\\coarse_q[0] ),", ".A(\\coarse[0] ),"))
    with pytest.raises(ValueError, match="not a register output"):
        module.split(module.read_instances(case))


def test_a_register_without_a_known_reset_fails(monkeypatch, tmp_path):
    print("splitting a netlist with a register of no known reset value")
    module = narrow(splitter(), monkeypatch)
    case = tmp_path / "unknown.v"
    case.write_text(CASE.read_text().replace("sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfxtp_1"))
    with pytest.raises(ValueError, match="no known reset value"):
        module.split(module.read_instances(case))


def test_a_missing_register_fails():
    print("splitting a two-register netlist against the 16-bit word")
    module = splitter()
    with pytest.raises(ValueError, match="exactly the 16 word bits"):
        module.split(module.read_instances(CASE))
