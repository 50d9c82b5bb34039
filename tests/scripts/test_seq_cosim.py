from pathlib import Path

CASES = Path(__file__).resolve().parents[1] / "cases" / "cosim"


def generate(run, tmp_path, spice=CASES / "seq.spice", verilog=CASES / "gates.v"):
    return run("seq_cosim", spice, verilog, "--spice-out", tmp_path / "cosim.sp",
               "--verilog-out", tmp_path / "cosim.v", "--vvp", tmp_path / "cosim.vvp")


def test_pin_drivers_and_their_clock_gate_stay_transistors(run, tmp_path):
    result = generate(run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "3 of 5 cells as transistors, 2 bridged nets" in result.stdout
    spice = (tmp_path / "cosim.sp").read_text()
    kept = [line.split()[0] for line in spice.splitlines() if line.startswith("X") and "sky130_fd_sc_hd" in line]
    assert kept == ["Xflop", "Xinv", "Xgate"]
    assert "Alogic [clk_d pd_d] [n2_d n1_d] seq_logic" in spice
    assert "Abridge [n2_d n1_d] [n2 n1] seq_dac" in spice
    assert f'sim_args=["{tmp_path / "cosim.vvp"}"]' in spice
    assert ".subckt sky130_fd_sc_hd__nand2_1" not in spice
    assert ".subckt sky130_fd_sc_hd__dfrtp_1" in spice


def test_bridged_nets_take_their_gate_level_names(run, tmp_path):
    result = generate(run, tmp_path)
    assert result.returncode == 0, result.stderr
    verilog = (tmp_path / "cosim.v").read_text()
    assert "output reg  to_n2,\n    output reg  to_n1\n" in verilog
    assert "always @(sequencer._02_) to_n2 = sequencer._02_;" in verilog
    assert "always @(sequencer._01_) to_n1 = sequencer._01_;" in verilog


def test_pin_without_a_driver_fails(run, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "seq.spice").read_text().replace("Xinv Q VSS VSS VDD VDD Q_N", "Xinv Q VSS VSS VDD VDD n9"))
    result = generate(run, tmp_path, spice=broken)
    assert result.returncode != 0
    assert "output Q_N has no driving cell" in result.stderr


def test_gate_netlist_that_differs_fails(run, tmp_path):
    other = tmp_path / "other.v"
    other.write_text((CASES / "gates.v").read_text().replace(".D(_02_)", ".D(_01_)").replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2"))
    result = generate(run, tmp_path, verilog=other)
    assert result.returncode != 0
    assert "Xflop (sky130_fd_sc_hd__dfrtp_1): 0 matching cells" in result.stderr
