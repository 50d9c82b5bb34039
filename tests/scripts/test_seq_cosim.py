import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "cosim"
CLOCK = ["--clock-period", "100", "--clock-first-rise", "25.5", "--output-delay", "5"]


def generate(run, tmp_path, spice=CASES / "seq.spice", verilog=CASES / "gates.v", cells=CASES / "cells.spice",
             vvp=None, clock=CLOCK):
    vvp = str(tmp_path / "cosim.vvp").lower() if vvp is None else vvp
    return run("seq_cosim", spice, verilog, "--cells", cells, "--spice-out", tmp_path / "cosim.sp",
               "--verilog-out", tmp_path / "cosim.v", "--vvp", vvp, *clock)


def test_flops_become_the_kit_inverter_of_their_output_stage(run, tmp_path):
    result = generate(run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "2 cells as transistors, 1 of them flop output stages; 1 bridged nets" in result.stdout
    spice = (tmp_path / "cosim.sp").read_text()
    kept = [line for line in spice.splitlines() if line.startswith("X") and "sky130_fd_sc_hd" in line]
    assert kept == ["Xflop Q_stage VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1",
                    "Xinv Q VSS VSS VDD VDD Q_N sky130_fd_sc_hd__clkinv_1"]
    assert "Apd [PD] [pd_d] seq_adc" in spice
    assert "Alogic [pd_d] [Q_d] seq_logic" in spice
    assert "Abridge [Q_d] [Q_stage] seq_stage" in spice
    assert "dac_bridge(out_low={vdd} out_high=0 out_undef={vdd}" in spice
    assert f'sim_args=["{str(tmp_path / "cosim.vvp").lower()}"] delay=5.0n' in spice
    assert ".subckt sky130_fd_sc_hd__inv_1 " in spice
    assert ".subckt sky130_fd_sc_hd__dfrtp_1 " not in spice
    assert ".subckt sky130_fd_sc_hd__dlclkp_1 " not in spice


def test_the_logic_makes_the_clock_ahead_by_the_output_delay(run, tmp_path):
    result = generate(run, tmp_path)
    assert result.returncode == 0, result.stderr
    verilog = (tmp_path / "cosim.v").read_text()
    assert "    input  wire PD,\n    output reg  to_Q\n);" in verilog
    assert "localparam real PERIOD = 100.0;" in verilog
    assert "localparam real FIRST_RISE = 20.5;" in verilog
    assert "healm_seq sequencer (.CLK(CLK), .PD(PD));" in verilog
    assert "always @(sequencer.Q) to_Q = sequencer.Q;" in verilog


def test_flop_without_a_matching_kit_inverter_fails(run, tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text((CASES / "seq.spice").read_text().replace("w=650000u l=150000u\nX19", "w=550000u l=150000u\nX19"))
    result = generate(run, tmp_path, spice=odd)
    assert result.returncode != 0
    assert "no kit inverter has the output stage of sky130_fd_sc_hd__dfrtp_1 on Q" in result.stderr


def test_pin_without_a_driver_fails(run, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "seq.spice").read_text().replace("Xinv Q VSS VSS VDD VDD Q_N", "Xinv Q VSS VSS VDD VDD n9"))
    result = generate(run, tmp_path, spice=broken)
    assert result.returncode != 0
    assert "output Q_N has no driving cell" in result.stderr


def test_pin_driven_from_an_inner_net_fails(run, tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text((CASES / "seq.spice").read_text().replace("Xinv Q VSS VSS VDD VDD Q_N", "Xinv n2 VSS VSS VDD VDD Q_N"))
    result = generate(run, tmp_path, spice=inner)
    assert result.returncode != 0
    assert "Xinv: input A on n2, which no kept cell drives" in result.stderr


def test_gate_netlist_that_differs_fails(run, tmp_path):
    other = tmp_path / "other.v"
    other.write_text((CASES / "gates.v").read_text().replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2"))
    result = generate(run, tmp_path, verilog=other)
    assert result.returncode != 0
    assert "Xflop (sky130_fd_sc_hd__dfrtp_1): 0 matching cells" in result.stderr


def test_load_path_with_capitals_fails(run, tmp_path):
    result = generate(run, tmp_path, vvp="/tmp/Checkout/build/cosim.vvp")
    assert result.returncode != 0
    assert "d_cosim would read this path in lower case" in result.stderr


def test_output_delay_past_the_first_clock_edge_fails(run, tmp_path):
    result = generate(run, tmp_path, clock=CLOCK[:-1] + ["30"])
    assert result.returncode != 0
    assert "the output delay must be positive and before the clock's first edge" in result.stderr


def bench_lines(deck):
    """A deck's lines with the bench files that it includes read in place."""
    for line in deck.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and "/" not in fields[1]:
            yield from bench_lines(deck.parent / fields[1])
        else:
            yield line


def transient_limits(deck):
    """The largest time step of each tran line of a deck: its own, or else ngspice's default."""
    limits = []
    for line in bench_lines(deck):
        fields = line.split()
        if not fields or fields[0].lower() not in ("tran", ".tran"):
            continue
        values = [value(field) for field in fields[1:5] if not field.startswith("$")]
        if len(fields) >= 5:
            limits.append(value(fields[4]))
        else:
            step, stop = values[0], values[1]
            start = values[2] if len(values) > 2 else 0.0
            limits.append(min(step, (stop - start) / 50))
    return limits


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    assert match, f"cannot read {text}"
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def cosim_decks():
    decks = []
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if re.search(r"^\.include\s+dut_cosim\.sp", text, re.MULTILINE):
            decks.append(deck)
    return decks


def test_cosim_decks_step_within_the_output_delay_and_leave_the_clock_alone():
    decks = cosim_decks()
    assert len(decks) >= 10
    delay = value(re.search(r"--output-delay (\S+)", (ROOT / "mk" / "seq_cosim.mk").read_text()).group(1) + "n")
    for deck in decks:
        text = "\n".join(bench_lines(deck))
        limits = transient_limits(deck)
        assert limits, f"{deck.name}: no transient"
        assert max(limits) <= delay * (1 + 1e-9), f"{deck.name}: time step up to {max(limits)} s"
        for name, setting in re.findall(r"^\.param\s.*?\b(tclk|clk_pulses)\s*=\s*(\S+)", text, re.MULTILINE):
            assert setting == "0", f"{deck.name} sets {name}={setting}, which the co-simulated logic does not take"


def test_logic_clock_matches_the_bench_clock():
    dut = (ROOT / "benches" / "dut.sp").read_text()
    assert "VCLK clk_src 0 pulse(0 {vdd} {tclk+25n} 1n 1n 49n 100n {clk_pulses})" in dut
    assert "--clock-period 100 --clock-first-rise 25.5" in (ROOT / "mk" / "seq_cosim.mk").read_text()


DECK = """co-simulated sequencer of a checkout whose path holds capitals
.lib {pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include {netlist}
.param vdd=1.8
VDD vdd 0 {{vdd}}
VPD pd 0 pwl(0 {{vdd}} 0.2u {{vdd}} 0.201u 0)
XSEQ vdd 0 0 pd b bn f fn t tn p pn ready healm_seq_cosim
.control
tran 1n 2.5u 0 5n
meas tran t_ready when v(ready)=0.9 rise=1
.endc
.end
"""


def test_cosim_deck_runs_from_a_checkout_whose_path_holds_capitals(tmp_path):
    checkout = tmp_path / "HealmCheckout"
    checkout.mkdir()
    for name in ("Makefile", "mk", "scripts", "rtl", "circuits"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, checkout / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, checkout / name)
    built = subprocess.run(["make", "-C", str(checkout), "cosim"], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    netlist = checkout / "build" / "healm_seq_cosim.sp"
    load = re.search(r'sim_args=\["([^"]+)"\]', netlist.read_text()).group(1)
    try:
        assert load == load.lower()
        deck = checkout / "Deck.sp"
        deck.write_text(DECK.format(pdk=os.environ["PDK_ROOT"], netlist=netlist))
        ran = subprocess.run(["ngspice", "-b", str(deck)], cwd=checkout, capture_output=True, text=True, timeout=300)
        log = ran.stdout + ran.stderr
        assert ran.returncode == 0, log
        assert "Unable to open" not in log and "rror" not in log, log
        t_ready = float(re.search(r"t_ready\s*=\s*(\S+)", log).group(1))
        # READY rises some 2.03 us after PD falls, as the whole circuit's benches read it
        assert 2.1e-6 < t_ready < 2.35e-6, log
    finally:
        link = Path(load).parent
        if link.is_symlink():
            link.unlink()
