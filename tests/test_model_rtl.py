# ---------------------------------------------------------------- #
# test_model_rtl.py  real-number model in Icarus                   #
# ---------------------------------------------------------------- #

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "gonpeak_model.sv", ROOT / "rtl" / "gonpeak_sequencer.sv"]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model

# the known-answer parameters of tb/tb_gonpeak_model.sv, which give 26.0206 dB and 3.5411 dB
# at code 0 and 4 GHz
KNOWN = {"PORT_OHMS": 50.0, "STAGE1_G11": 0.02, "STAGE1_G21": 0.04, "STAGE2_G21": 0.02, "BUFFER_G21": -0.05,
         "BUFFER_G22": 0.03, "NODE_HZ": 4e9, "NODE1_N0_0": 0.005, "NODE1_N1_0": 0.001, "NODE1_N1_1": 0.001,
         "NODE1_N2_0": 0.001, "NODE1_N3_0": 0.001, "NODE2_N0_0": 0.01, "NODE2_N1_0": 0.005, "NODE2_N2_0": 0.003,
         "NODE2_D1_0": 0.5, "NODE2_D2_0": 0.3, "STAGE1_NOISE_FACTOR": 2.0, "STAGE2_NOISE_FACTOR": 5.0,
         "BUFFER_NOISE_FACTOR": 11.0, "STAGE1_VSAT": 1e3, "STAGE2_VSAT": 0.1, "BUFFER_VSAT": 1e3,
         "PDOWN_CURRENT": 1e-6, "BIAS_CURRENT": 1e-4, "ACTIVE_CURRENT": 2e-2, "TAU_BIAS": 1e-12, "TAU_CORE": 1e-8}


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


# ---------------------------------------------------------------- corner module
def test_corner_module_ports(tmp_path):
    (tmp_path / "corner.sv").write_text(model.wrapper("typ", KNOWN))
    top = tmp_path / "ports.sv"
    top.write_text("""`timescale 1ns/1ps
module ports;
  logic       en = 1'b0, clk = 1'b0, ready;
  logic [3:0] trim = 4'd3;
  real        freq_hz = 8e9, idd, envelope, gain_db, nf_db;
  gonpeak_model_typ lna (.en(en), .clk(clk), .trim(trim), .freq_hz(freq_hz), .ready(ready), .idd(idd),
                         .envelope(envelope), .gain_db(gain_db), .nf_db(nf_db));
  initial begin
    #1 $display("first %.4f", gain_db);
    trim    = 4'd0;
    freq_hz = 4e9;
    #1 $display("second %.4f %.4f %.9f", gain_db, nf_db, idd);
    $finish;
  end
endmodule
""")
    done = simulate(tmp_path, "ports", [tmp_path / "corner.sv", top])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "first 38.0618" in done.stdout
    assert "second 26.0206 3.5411 0.000001000" in done.stdout
