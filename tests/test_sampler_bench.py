import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sampler_bench_matches_its_generator(tmp_path):
    output = tmp_path / "sampler.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/make_sampler_bench.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "benches/sampler.sp").read_text()
