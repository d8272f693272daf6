"""Static timing through a chain of gates"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib/kodal_tt.lib"
DEPTH = 8


def chain_netlist():
    """Eight kodal_nand2_1 in series, each gate's Y_N and Y feeding the next gate's A and A_N."""
    lines = ["module chain (a, a_n, b, b_n, clk, y, y_n);", "input a, a_n, b, b_n, clk;", "output y, y_n;"]
    lines += [f"wire t{stage}, f{stage};" for stage in range(DEPTH)]
    for stage in range(DEPTH):
        true, false = ("a", "a_n") if stage == 0 else (f"t{stage - 1}", f"f{stage - 1}")
        lines.append(f"kodal_nand2_1 g{stage} (.A({true}), .A_N({false}), .B(b), .B_N(b_n), .CLK(clk), "
                     f".Y(f{stage}), .Y_N(t{stage}));")
    lines += [f"assign y = t{DEPTH - 1};", f"assign y_n = f{DEPTH - 1};", "endmodule", ""]
    return "\n".join(lines)


def test_chain_is_timed_through_every_gate(tmp_path):
    assert LIBRARY.exists(), f"{LIBRARY} is missing; run make views"
    (tmp_path / "chain.v").write_text(chain_netlist())
    script = f"""
read_liberty {LIBRARY}
read_verilog {tmp_path / 'chain.v'}
link_design chain
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {{a a_n b b_n}}]
set_output_delay 0 -clock clk -clock_fall [get_ports {{y y_n}}]
report_checks -from [get_ports a] -to [get_ports y] -path_delay max -format full -digits 4
exit
"""
    (tmp_path / "chain.tcl").write_text(script)
    print("timing: OpenSTA on a chain of", DEPTH, "gates")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "chain.tcl")],
                            capture_output=True, text=True, timeout=120)
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    stages = re.findall(r"g(\d+)/Y_N \(kodal_nand2_1\)", report)
    assert [int(stage) for stage in stages] == list(range(DEPTH)), report
    arrival = float(re.search(r"^\s*([\d.]+)\s+data arrival time", report, re.M)[1])
    gates = [float(delay) for delay in re.findall(r"^\s*([\d.]+)\s+[\d.]+ [\^v] g\d+/Y_N", report, re.M)]
    assert len(gates) == DEPTH and min(gates) > 0, report
    assert arrival > 0.5 + sum(gates) * 0.99, report
    required = float(re.search(r"^\s*([\d.]+)\s+data required time", report, re.M)[1])
    assert required == 2.5, report
