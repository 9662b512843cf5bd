import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import reset

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "model" / "ctrl_cosim.v"
CASES = Path(__file__).resolve().parent / "cases"
MODULES = ["sarfwd_ctrl", "sarfwd_seq", "sarfwd_track", "sarfwd_count", "sarfwd_fbcount",
           "sarfwd_regs", "sarfwd_sync", "sarfwd_reset_sync"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run(command, cwd=ROOT):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


# SOURCES, LINT AND SYNTHESIS

def test_one_module_a_file():
    assert sorted(path.stem for path in RTL) == sorted(MODULES)
    for path in RTL:
        text = path.read_text()
        assert re.findall(r"(?m)^\s*module\s+(\w+)", text) == [path.stem]
        assert text.startswith("// ")


@pytest.mark.parametrize("top, sources", [("sarfwd_ctrl", RTL), ("ctrl_cosim", [WRAPPER, *RTL])])
def test_lint_clean(top, sources):
    done = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, sources)])
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output


def test_yosys_reads_and_synthesises():
    script = f"read_slang {' '.join(map(str, RTL))} --top sarfwd_ctrl; synth -top sarfwd_ctrl; stat"
    done = run([tool("yosys"), "-p", script])
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    assert not re.search(r"(?m)^(ERROR|Warning):", output)
    assert "Found and reported 0 problems" in output
    statistics = output.rsplit("Printing statistics", 1)[-1]
    cells = int(re.search(r"(?m)^\s+(\d+) cells$", statistics)[1])
    flops = sum(int(count) for count in re.findall(r"(?m)^\s+(\d+)\s+\$_DFFE?_PN[01]P?_$", statistics))
    assert 300 < cells < 3000
    assert 100 < flops < 200


# FUNCTIONAL RUN AROUND THE OSCILLATOR STAND-IN

@pytest.fixture(scope="module")
def functional(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctrl_tb")
    compiled = folder / "ctrl_tb.vvp"
    sources = [*RTL, CASES / "osc_standin.sv", CASES / "ctrl_tb.sv"]
    built = run([tool("iverilog"), "-g2012", "-o", str(compiled), "-s", "ctrl_tb", *map(str, sources)])
    assert built.returncode == 0, built.stdout + built.stderr
    done = run([tool("vvp"), "-n", str(compiled)])
    assert done.returncode == 0, done.stdout + done.stderr
    checks = {name: (status, detail.strip())
              for name, status, detail in re.findall(r"(?m)^CHECK (\w+) (pass|FAIL)(.*)$", done.stdout)}
    summary = re.search(r"(?m)^SUMMARY checks=(\d+) failures=(\d+)$", done.stdout)
    assert summary, done.stdout[-2000:]
    return checks, int(summary[1]), int(summary[2])


def test_functional_run_completes_without_failures(functional):
    checks, count, failures = functional
    assert count == len(checks) >= 40
    assert failures == 0, {name: detail for name, (status, detail) in checks.items() if status != "pass"}


@pytest.mark.parametrize("name", [
    "reset_control", "reset_band_value", "control_width", "status_read_only", "unmapped_reads_zero",
    "bias_cycles", "start_cycles", "search_end_code", "count_low", "count_high", "lock_cycles",
    "track_step_cycles", "track_holdoff_cycles", "track_step_down", "flag_31_keeps_lock",
    "flag_32_drops_lock", "count_drops_lock", "acquire_timeout_cycles", "restart_band",
    "override_skips_search", "cal_fail_top_cycles", "cal_fail_after_step", "cal_fail_bottom_cycles",
    "track_disabled", "disable_in_search"])
def test_functional_check(functional, name):
    checks, _, _ = functional
    assert checks.get(name, ("missing", ""))[0] == "pass", checks.get(name)


# RESET BENCH

def mask_text(*names):
    return "".join("1" if name in names else "0" for name in reset.OUTPUT_BITS)


def test_reset_summary_known():
    text = f"UNKNOWN power_up t=1.0 ns addr=0 bit=21\nSUMMARY samples=83 unknown=2 mask={mask_text('rdata[7]', 'cal_fail')}\n"
    samples, mask = reset.parse_summary(text)
    assert samples == 83
    assert mask == (1 << 21) | 1
    assert reset.unknown_names(mask) == ["rdata[7]", "cal_fail"]
    assert reset.unknown_names(1 << 13) == ["band[4]"]


@pytest.mark.parametrize("text", [
    f"SUMMARY samples=83 unknown=1 mask={mask_text('lock', 'band[0]')}",
    f"SUMMARY samples=83 unknown=0 mask={mask_text()[1:]}",
    "SUMMARY samples=x unknown=0 mask=0",
    f"SUMMARY samples=5 unknown=0 mask={mask_text()}",
    f"SUMMARY samples=83 unknown=0 mask={mask_text()}\nSUMMARY samples=83 unknown=0 mask={mask_text()}",
])
def test_reset_summary_garbled(text):
    with pytest.raises(reset.ResetBenchError):
        reset.parse_summary(text)


@pytest.mark.parametrize("text", ["", "UNKNOWN power_up t=1.0 ns addr=0 bit=3\n$finish called"])
def test_reset_summary_missing(text):
    with pytest.raises(reset.ResetBenchError):
        reset.parse_summary(text)


def test_reset_bench_passes_on_the_rtl(tmp_path):
    environment = dict(os.environ, SARFWD_HAND_ROOT=str(tmp_path))
    tool("iverilog")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^unknown_outputs = 0$", done.stdout)
    assert int(re.search(r"(?m)^samples = (\d+)$", done.stdout)[1]) > 100


def test_reset_bench_finds_a_synchronous_fb_reset(tmp_path):
    tool("iverilog")
    sources = []
    for path in RTL:
        text = path.read_text()
        if path.stem == "sarfwd_fbcount":
            text = text.replace("always_ff @(posedge fb_clk or negedge fb_rst_n)", "always_ff @(posedge fb_clk)")
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    assert sources[RTL.index(ROOT / "rtl" / "sarfwd_fbcount.sv")].read_text() != (ROOT / "rtl" / "sarfwd_fbcount.sv").read_text()
    _, mask = reset.simulate(tmp_path, sources)
    assert "rdata[0]" in reset.unknown_names(mask)


def test_reset_bench_fails_without_icarus(tmp_path):
    environment = dict(os.environ, SARFWD_HAND_ROOT=str(tmp_path), PATH=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
