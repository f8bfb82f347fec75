import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from komet import code, spice

ROOT = spice.ROOT
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_VERILOG = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_SPICE = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS = PDK / "sky130A/libs.tech/ngspice/sky130.lib.spice"
PERIOD_NS = 38.46
VDD = 1.8
# Words loaded one after the other, each by one UPDATE
WORDS = [(5, 37), (63, 1023), (0, 0), (47, 700)]
RESET_WORD = (32, 512)


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def run(command, folder, timeout=600):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return result.stdout


@pytest.fixture(scope="module")
def split(tmp_path_factory):
    """Synthesise and split the logic into a folder of its own, as make build does."""
    need("yosys", "iverilog")
    folder = tmp_path_factory.mktemp("cosim")
    print(f"synthesising logic/xtal_logic.sv into {folder}")
    (folder / LIBRARY.name).symlink_to(LIBRARY)
    script = (ROOT / "logic/synth.ys").read_text().replace("build/logic/", f"{folder}/")
    (folder / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", str(folder / "synth.log"), str(folder / "synth.ys")], ROOT)
    print(run([sys.executable, str(ROOT / "logic/split_gates.py"), str(folder / "xtal_logic_gates.v"),
               str(folder / "xtal_registers.spice"), str(folder / "xtal_logic.spice"), str(folder / "xtal_decoder.v")], ROOT))
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "xtal_decoder_cosim",
         "-o", str(folder / "xtal_decoder.vvp"), str(KIT_VERILOG / "primitives.v"),
         str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(folder / "xtal_decoder.v")], folder)
    return folder


def flat(coarse, fine):
    levels = code.lines(coarse, fine)
    return [levels[f"csel{j}"] for j in range(63)] + [levels[f"full{k}"] for k in range(31)] \
        + [levels[f"sub{k}"] for k in range(160)]


def line_names():
    return [f"csel{j}" for j in range(63)] + [f"fine_full{k}" for k in range(31)] + [f"fine_sub{k}" for k in range(160)]


def test_rtl_decodes_as_the_reference(tmp_path):
    print("simulating logic/xtal_logic.sv in Icarus through reset and four loaded words")
    need("iverilog", "vvp")
    loads = "\n".join(
        f"    coarse = {coarse}; fine = {fine}; @(negedge clk); update = 1; @(negedge clk); update = 0;\n"
        f"    @(negedge clk); $display(\"lines %b\", {{fine_sub, fine_full, csel}});"
        for coarse, fine in WORDS)
    bench = f"""`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, update = 0;
    logic [5:0] coarse = 0;
    logic [9:0] fine = 0;
    logic [62:0] csel;
    logic [30:0] fine_full;
    logic [159:0] fine_sub;
    xtal_logic dut (.*);
    always #{PERIOD_NS / 2} clk = ~clk;
    // Drop reset after time 0, because a level held from time 0 makes no edge
    initial begin
    #1 rst_n = 0;
    #19 $display("lines %b", {{fine_sub, fine_full, csel}});
    rst_n = 1;
{loads}
    $finish;
    end
endmodule
"""
    (tmp_path / "bench.sv").write_text(bench)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", "bench.vvp", str(KIT_VERILOG / "primitives.v"),
         str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(ROOT / "logic/xtal_logic.sv"), "bench.sv"], tmp_path)
    printed = [line.split()[1] for line in run(["vvp", "-n", "bench.vvp"], tmp_path).splitlines() if line.startswith("lines ")]
    assert len(printed) == 1 + len(WORDS)
    for (coarse, fine), bits in zip([RESET_WORD] + WORDS, printed):
        assert [int(bit) for bit in reversed(bits)] == flat(coarse, fine), f"RTL lines differ at {coarse}, {fine}"


def test_cosimulated_lines_follow_reset_and_update(split):
    print("running the transistor registers and the co-simulated decoder through reset and four loaded words")
    need("ngspice")
    names = line_names()
    period = PERIOD_NS * 1e-9

    # Change the word mid-cycle and raise UPDATE for the next clock edge
    samples, sources = [20e-9 + 0.3 * period], {}
    for bit in range(6):
        sources[f"coarse{bit}"] = [(0, (RESET_WORD[0] >> bit) & 1)]
    for bit in range(10):
        sources[f"fine{bit}"] = [(0, (RESET_WORD[1] >> bit) & 1)]
    update = [(0, 0)]
    for index, (coarse, fine) in enumerate(WORDS):
        start = (3 * index + 1.6) * period
        for bit in range(6):
            sources[f"coarse{bit}"].append((start, (coarse >> bit) & 1))
        for bit in range(10):
            sources[f"fine{bit}"].append((start, (fine >> bit) & 1))
        update += [(start, 1), (start + period, 0)]
        samples.append((3 * index + 3.8) * period)
    stop = samples[-1] + 0.1 * period

    def pwl(steps):
        points = [f"0 {VDD * steps[0][1]}"]
        for (_, before), (at, level) in zip(steps, steps[1:]):
            points += [f"{at:.6g} {VDD * before}", f"{at + 0.1e-9:.6g} {VDD * level}"]
        return "pwl(" + " ".join(points) + ")"

    lines = [f"v{name} {name} 0 {pwl(steps)}" for name, steps in sources.items()]
    ports = " ".join(["vdd", "0", "clk", "rst_n", "update"] + list(sources) + names)
    deck = f"""Co-simulated decoder after reset and loaded words
.lib {MODELS} tt
.include {KIT_SPICE}
.include {split}/xtal_registers.spice
.include {split}/xtal_logic.spice
.param vdd={VDD}
.model xtal_decoder d_cosim simulation="ivlng" sim_args=["{split}/xtal_decoder.vvp"] delay=0.3n
vdd vdd 0 {VDD}
vclk clk 0 pulse(0 {VDD} {period / 2} 0.1n 0.1n {period / 2 - 0.1e-9} {period})
vrst rst_n 0 pwl(0 0 15n 0 15.1n {VDD})
vupdate update 0 {pwl(update)}
{chr(10).join(lines)}
xlogic {ports} xtal_logic
.control
set num_threads=1
tran 0.05n {stop}
wrdata lines.txt {' '.join(names)}
.endc
.end
"""
    (split / "cosim.sp").write_text(deck)
    (split / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log = run(["ngspice", "-b", "cosim.sp"], split, timeout=900)
    assert "error" not in log.lower(), log[-2000:]
    time_s, columns = spice.read_wrdata(split / "lines.txt", len(names))

    # Compare every line with the reference at each sample
    for at, (coarse, fine) in zip(samples, [RESET_WORD] + WORDS):
        row = int(abs(time_s - at).argmin())
        levels = [int(column[row] > VDD / 2) for column in columns]
        wrong = [name for name, got, want in zip(names, levels, flat(coarse, fine)) if got != want]
        print(f"word {coarse}, {fine} at {at * 1e9:.1f} ns: {len(wrong)} lines differ")
        assert not wrong, f"lines {wrong[:6]} differ at {coarse}, {fine}"


def test_split_decoder_equals_rtl_for_every_word(split, tmp_path):
    print("loading all 65,536 word pairs into the RTL and comparing the split gate decoder in Icarus")
    need("iverilog", "vvp")
    bench = f"""`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, update = 1;
    logic [5:0] coarse = 0;
    logic [9:0] fine = 0;
    logic [62:0] csel, gate_csel;
    logic [30:0] fine_full, gate_full;
    logic [159:0] fine_sub, gate_sub;
    integer word, differences = 0;
    xtal_logic dut (.*);
    xtal_decoder gates (.coarse_q(coarse), .fine_q(fine), .csel(gate_csel), .fine_full(gate_full), .fine_sub(gate_sub));
    always #{PERIOD_NS / 2} clk = ~clk;
    initial begin
        for (word = 0; word < 65536; word++) begin
            @(negedge clk) {{coarse, fine}} = word;
            @(negedge clk) if ({{csel, fine_full, fine_sub}} !== {{gate_csel, gate_full, gate_sub}}) differences++;
        end
        $display("differences %0d", differences);
        $finish;
    end
endmodule
"""
    (tmp_path / "every.sv").write_text(bench)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", "every.vvp", str(KIT_VERILOG / "primitives.v"),
         str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(ROOT / "logic/xtal_logic.sv"), str(split / "xtal_decoder.v"), "every.sv"],
        tmp_path)
    printed = [line for line in run(["vvp", "-n", "every.vvp"], tmp_path, timeout=900).splitlines() if line.startswith("differences")]
    print(printed)
    assert printed == ["differences 0"]
