import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "tb_sequencer"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary),
         str(ROOT / "rtl/altshift_sequencer.sv"), str(ROOT / "tests/rtl/tb_sequencer.sv")],
        check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, "the bench printed no summary"
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0
