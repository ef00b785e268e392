"""Every make target that runs a bench draws the ring first, on a tree with nothing built."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH_TARGETS = ["loop", "tuning", "crossings", "loop-long", "sizing", "cases"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean") / "main"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    assert not (tree / "build").exists()
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("target", BENCH_TARGETS)
def test_bench_target_draws_the_ring_before_its_bench(clean_tree, target):
    lines = dry_run(clean_tree, target)
    drawing = [index for index, line in enumerate(lines) if "magic" in line and "layout/ring.tcl" in line]
    bench = [index for index, line in enumerate(lines) if "signoff/ankiro.toml" in line]
    assert drawing, f"make {target} does not draw the ring"
    assert bench, f"make {target} runs no bench"
    assert drawing[0] < bench[0]


def test_a_target_without_the_drawing_is_seen(clean_tree):
    assert not any("layout/ring.tcl" in line for line in dry_run(clean_tree, "netlist"))
