import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

spec = importlib.util.spec_from_file_location("stdcell_netlist", ROOT / "scripts" / "stdcell_netlist.py")
stdcell_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stdcell_netlist)


def convert(name):
    module = stdcell_netlist.parse_verilog((CASES / name).read_text())
    cells = stdcell_netlist.read_cell_ports(KIT_CELLS.read_text())
    return stdcell_netlist.write_subckt(module, cells, "tiny_cells", "vddl", "vss")


def test_known_mapping():
    text, counts = convert("stdcell_tiny.v")
    assert text == (CASES / "stdcell_tiny.spice").read_text()
    assert counts == {"sg13g2_nand2_1": 1, "sg13g2_inv_1": 1, "sg13g2_dfrbpq_1": 1}


def test_kit_port_order():
    cells = stdcell_netlist.read_cell_ports(KIT_CELLS.read_text())
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_buf_2"] == ["X", "A", "VDD", "VSS"]


def test_bus_most_significant_first():
    module = stdcell_netlist.parse_verilog("module m(\\a[0] , \\a[1] , \\a[2] ); endmodule")
    assert stdcell_netlist.port_list(module) == ["a[2]", "a[1]", "a[0]"]


def test_cell_missing_from_kit():
    with pytest.raises(stdcell_netlist.NetlistError, match="nokit_inv_1"):
        convert("stdcell_unknown_cell.v")


def test_garbled_line():
    with pytest.raises(stdcell_netlist.NetlistError):
        convert("stdcell_garbled.v")


def test_truncated_module():
    text = (CASES / "stdcell_tiny.v").read_text().replace("endmodule", "")
    with pytest.raises(stdcell_netlist.NetlistError):
        stdcell_netlist.parse_verilog(text)


def test_command_fails_on_bad_input(tmp_path):
    output = tmp_path / "out.spice"
    status = stdcell_netlist.main([str(CASES / "stdcell_garbled.v"), "--cells", str(KIT_CELLS),
                                   "--name", "tiny_cells", "-o", str(output)])
    assert status != 0
    assert not output.exists()
