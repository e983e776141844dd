# ---------------------------------------------------------------- #
# test_model_usage.py  datasheet's model example in Icarus         #
# ---------------------------------------------------------------- #

import pathlib
import re
import shutil
import subprocess
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DATASHEET = ROOT / "doc" / "datasheet.rst"
SOURCES = [ROOT / "rtl" / "gonpeak_model.sv", ROOT / "rtl" / "gonpeak_sequencer.sv", CASES / "gonpeak_model_typ.sv"]
SECTION = "8 Real-number model"
FIGURES = re.compile(r"^code (\d+) at ([\d.]+) GHz: Sdd21 (-?[\d.]+) dB, NF (-?[\d.]+) dB$", re.M)

# Sdd21 at code 12 and 4 GHz, as the model bench printed it in the run that wrote the
# parameter module in tests/cases (model_sdd21_code12_db in its model_run.log)
CODE12_4GHZ_DB = 14.0300


class UsageError(Exception):
    pass


# ---------------------------------------------------------------- helpers
def usage_block(text):
    """The one SystemVerilog literal block of the model section, dedented."""
    start = text.find(f"\n{SECTION}\n")
    if start < 0:
        raise UsageError(f"no section {SECTION!r}")
    following = re.search(r"\n\d+ [A-Z][^\n]*\n=+\n", text[start + 1:])
    section = text[start:start + 1 + following.start()] if following else text[start:]

    blocks = []
    lines = section.splitlines()
    for index, line in enumerate(lines):
        if line.strip() != ".. code-block:: systemverilog":
            continue
        body = []
        for following_line in lines[index + 1:]:
            if following_line.strip() and not following_line.startswith(" "):
                break
            body.append(following_line)
        blocks.append(textwrap.dedent("\n".join(body)).strip("\n") + "\n")
    if len(blocks) != 1:
        raise UsageError(f"{len(blocks)} SystemVerilog blocks in {SECTION!r}, not one")
    if not blocks[0].strip():
        raise UsageError("the SystemVerilog block is empty")
    return blocks[0]


def simulate(folder, name, source):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    top = folder / f"{name}.sv"
    top.write_text(source)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / f"{name}.vvp"),
                               *map(str, SOURCES), str(top)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise UsageError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(folder / f"{name}.vvp")], capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", done.stdout + done.stderr):
        raise UsageError(f"vvp failed:\n{done.stdout}{done.stderr}")
    return compiled.stderr, done.stdout


def functions(folder, points):
    """Sdd21 and NF from the model's own functions at each (code, GHz), in the same parameter module."""
    lines = "\n".join(f'    $display("%.6f %.6f", lna.model.sdd21_db({code}, {ghz}e9), '
                      f'lna.model.noise_figure_db({code}, {ghz}e9));' for code, ghz in points)
    source = f"""`timescale 1ns/1ps
module reference;
  logic en = 1'b0, clk = 1'b0, ready;
  real  idd, envelope, gain_db, nf_db;
  gonpeak_model_typ lna (.en(en), .clk(clk), .trim(4'd0), .freq_hz(1e9), .ready(ready), .idd(idd),
                         .envelope(envelope), .gain_db(gain_db), .nf_db(nf_db));
  initial begin
{lines}
    $finish;
  end
endmodule
"""
    _, output = simulate(folder, "reference", source)
    return [tuple(map(float, line.split())) for line in output.splitlines() if re.match(r"^-?\d", line)]


# ---------------------------------------------------------------- the datasheet's example
def test_example_declares_en_low_and_loads_a_code():
    block = usage_block(DATASHEET.read_text())
    assert re.search(r"^\s*logic\s+(\[[^]]*\]\s+)?en\s*=\s*1'b0\s*;", block, re.M)
    assert re.search(r"^\s*(#\d+\s+)?trim\s*=\s*4'd\d+\s*;", block, re.M)


def test_example_runs_and_prints_the_applied_code(tmp_path):
    warnings, output = simulate(tmp_path, "example", usage_block(DATASHEET.read_text()))
    assert "warning" not in warnings.lower(), warnings
    printed = FIGURES.findall(output)
    assert len(printed) == 2, output
    points = [(int(code), float(ghz)) for code, ghz, _, _ in printed]
    assert points == [(12, 4.0), (12, 4.8)]

    reference = functions(tmp_path, points)
    assert len(reference) == len(points), reference
    for (_, _, sdd21, nf), (sdd21_function, nf_function) in zip(printed, reference):
        assert float(sdd21) == pytest.approx(sdd21_function, abs=6e-4)
        assert float(nf) == pytest.approx(nf_function, abs=6e-4)

    # the two frequencies give different figures, so a frequency change was followed
    assert abs(reference[0][0] - reference[1][0]) > 0.01
    assert float(printed[0][2]) == pytest.approx(CODE12_4GHZ_DB, abs=0.01)
    assert re.search(r"^input P1dB at code 12, 4 GHz: -?\d+\.\d dBm$", output, re.M)


# ---------------------------------------------------------------- missing or garbled input
def test_missing_block_fails():
    text = DATASHEET.read_text().replace(".. code-block:: systemverilog", ".. note::")
    with pytest.raises(UsageError, match="0 SystemVerilog blocks"):
        usage_block(text)


def test_missing_section_fails():
    with pytest.raises(UsageError, match="no section"):
        usage_block(DATASHEET.read_text().replace(f"\n{SECTION}\n", "\n8 Model\n"))


def test_block_outside_the_section_is_not_taken():
    text = DATASHEET.read_text()
    moved = text.replace(".. code-block:: systemverilog", ".. code-block:: text")
    moved += "\n11 Appendix\n===========\n\n.. code-block:: systemverilog\n\n   module stray; endmodule\n"
    with pytest.raises(UsageError, match="0 SystemVerilog blocks"):
        usage_block(moved)


def test_garbled_block_fails(tmp_path):
    block = usage_block(DATASHEET.read_text()).replace("endmodule", "")
    with pytest.raises(UsageError, match="iverilog failed"):
        simulate(tmp_path, "garbled", block)
