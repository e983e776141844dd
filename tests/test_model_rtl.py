# ---------------------------------------------------------------- #
# test_model_rtl.py  real-number model in Icarus                   #
# ---------------------------------------------------------------- #

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "gonpeak_model.sv", ROOT / "rtl" / "gonpeak_sequencer.sv"]


def simulate(folder, top, extra):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "model.vvp"), "-s", top,
                               *map(str, SOURCES), *map(str, extra)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run(["vvp", "-n", str(folder / "model.vvp")], capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------- known answers
def test_testbench_passes(tmp_path):
    done = simulate(tmp_path, "tb_gonpeak_model", [ROOT / "tb" / "tb_gonpeak_model.sv"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failures = 0" in done.stdout
    assert "FAIL" not in done.stdout


# ---------------------------------------------------------------- missing parameters
def test_unfitted_model_stops(tmp_path):
    top = tmp_path / "unfitted.sv"
    top.write_text("""`timescale 1ns/1ps
module unfitted;
  logic en = 1'b0, clk = 1'b0, ready;
  real  idd, envelope;
  gonpeak_model model (.en(en), .clk(clk), .trim(4'd8), .ready(ready), .idd(idd), .envelope(envelope));
  initial #10 $finish;
endmodule
""")
    done = simulate(tmp_path, "unfitted", [top])
    assert done.returncode != 0
    assert "parameter is missing" in done.stdout + done.stderr
