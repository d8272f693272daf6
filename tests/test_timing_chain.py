"""Static timing through a chain of gates"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Views under test: the committed ones, or those of another folder that holds lib/
VIEWS = Path(os.environ.get("KODAL_VIEWS", ROOT))
LIBRARY = VIEWS / "lib" / "kodal_tt.lib"
DEPTH = 8


def chain_netlist():
    """Eight kodal_nand2_1 in series, each gate's Y_N and Y feeding the next gate's A and A_N, and a kodal_dff_1 that
    captures the last pair."""
    lines = ["module chain (a, a_n, b, b_n, clk, q, q_n);", "input a, a_n, b, b_n, clk;", "output q, q_n;"]
    lines += [f"wire t{stage}, f{stage};" for stage in range(DEPTH)]
    for stage in range(DEPTH):
        true, false = ("a", "a_n") if stage == 0 else (f"t{stage - 1}", f"f{stage - 1}")
        lines.append(f"kodal_nand2_1 g{stage} (.A({true}), .A_N({false}), .B(b), .B_N(b_n), .CLK(clk), "
                     f".Y(f{stage}), .Y_N(t{stage}));")
    lines.append(f"kodal_dff_1 capture (.D(t{DEPTH - 1}), .D_N(f{DEPTH - 1}), .CLK(clk), .Q(q), .Q_N(q_n));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def timing_report(folder, reports):
    """OpenSTA's output for the chain, clocked at 5 ns with the inputs 0.5 ns after the CLK rise."""
    assert LIBRARY.exists(), f"{LIBRARY} is missing; run make views"
    (folder / "chain.v").write_text(chain_netlist())
    script = "\n".join([
        f"read_liberty {LIBRARY}",
        f"read_verilog {folder / 'chain.v'}",
        "link_design chain",
        "create_clock -name clk -period 5 [get_ports clk]",
        "set_input_delay 0.5 -clock clk [get_ports {a a_n b b_n}]",
        *reports,
        "exit",
        "",
    ])
    (folder / "chain.tcl").write_text(script)
    print("timing: OpenSTA on a chain of", DEPTH, "gates")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "chain.tcl")],
                            capture_output=True, text=True, timeout=120)
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    return report


def test_chain_closes_at_the_capturing_flip_flop_fall(tmp_path):
    report = timing_report(tmp_path, ["report_checks -from [get_ports a] -to [get_pins capture/D] -path_delay max -format full -digits 4"])
    stages = re.findall(r"g(\d+)/Y_N \(kodal_nand2_1\)", report)
    assert [int(stage) for stage in stages] == list(range(DEPTH)), report
    arrival = float(re.search(r"^\s*([\d.]+)\s+data arrival time", report, re.M)[1])
    gates = [float(delay) for delay in re.findall(r"^\s*([\d.]+)\s+[\d.]+ [\^v] g\d+/Y_N", report, re.M)]
    assert len(gates) == DEPTH and min(gates) > 0, report
    assert arrival > 0.5 + sum(gates) * 0.99, report

    # Check the data against the sampling fall of the flip-flop, half a period after the launching rise
    assert "Endpoint: capture (falling edge-triggered flip-flop clocked by clk)" in report, report
    assert re.search(r"^\s*2\.5000\s+2\.5000\s+clock clk \(fall edge\)", report, re.M), report


def test_no_gate_input_ends_a_setup_path(tmp_path):
    report = timing_report(tmp_path, ["report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -digits 4"])
    endpoints = re.findall(r"^(\w+)/(\w+) \((kodal_\w+)\)", report, re.M)
    assert endpoints, report
    gates = [f"{instance}/{pin}" for instance, pin, cell in endpoints if cell != "kodal_dff_1"]
    assert gates == [], f"setup checks on gate inputs {', '.join(gates)}; a gate carries no setup to CLK rising"
    assert sorted(pin for _, pin, _ in endpoints) == ["D", "D_N"], report
