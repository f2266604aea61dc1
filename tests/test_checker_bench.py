import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_checker_bench_follows_the_search_logic(tmp_path):
    # The bench's PWL sources are the search's own outputs under Icarus, so a change of the
    # logic's sequence that is not carried into the bench fails here.
    output = tmp_path / "checker.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/make_checker_bench.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "benches/checker.sp").read_text()


def test_packets_bench_follows_the_search_logic(tmp_path):
    output = tmp_path / "packets.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/make_packets_bench.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "benches/packets.sp").read_text()
