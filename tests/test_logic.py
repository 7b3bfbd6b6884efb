#---------------------------------------------------------------------------
# test_logic.py  logic bench script on broken inputs
#---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench_copy(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_bench(folder):
    return subprocess.run(["bash", "tb/logic.sh"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder / "run")})


def figures(output):
    return [line for line in output.splitlines() if line.startswith(("failures =", "unknown_outputs ="))]


#--- clean copy ------------------------------------------------------------------

def test_clean_copy_prints_both_figures(tmp_path):
    done = run_bench(bench_copy(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout) == ["failures = 0", "unknown_outputs = 0"]


#--- broken copies ---------------------------------------------------------------

def test_compile_error_exits_without_figures(tmp_path):
    folder = bench_copy(tmp_path)
    with open(folder / "rtl" / "march_bist.sv", "a") as rtl:
        rtl.write("not verilog\n")
    done = run_bench(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_missing_model_exits_without_figures(tmp_path):
    folder = bench_copy(tmp_path)
    (folder / "tb" / "column_model.sv").unlink()
    done = run_bench(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_missing_summary_line_exits_nonzero(tmp_path):
    folder = bench_copy(tmp_path)
    bench = folder / "tb" / "reset_tb.sv"
    summary = '$display("unknown_outputs = %0d", $countones(unknown));'
    text = bench.read_text()
    assert summary in text
    bench.write_text(text.replace(summary, ""))
    done = run_bench(folder)
    assert done.returncode != 0
    assert "unknown_outputs =" not in done.stdout
