import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]

from cocotb_tools.runner import get_runner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Build ankiro_ctrl in Icarus and run the cocotb cases around the plant")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the build, results and figures")
    parser.add_argument("--case", action="append", help="run this case, and no others unless named again")
    parser.add_argument("--plant", type=pathlib.Path, default=ROOT / "tests" / "cases" / "plant_tt.json",
                        help="plant JSON that the cases close the loops around")
    args = parser.parse_args()

    if not args.plant.is_file():
        sys.exit(f"no plant file {args.plant}")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    figures = out / "figures.txt"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "ankiro_ctrl.sv", ROOT / "tests" / "logic" / "bench_top.sv"],
        hdl_toplevel="logic_bench_top",
        build_args=["-g2012"],
        build_dir=out / "sim_build",
        always=True,
    )
    runner.test(
        test_module="cases",
        hdl_toplevel="logic_bench_top",
        testcase=args.case,
        seed=1,
        build_dir=out / "sim_build",
        test_dir=out,
        results_xml=str(results),
        extra_env={
            "LOGIC_FIGURES": str(figures),
            "LOGIC_PLANT": str(args.plant.resolve()),
            "OMP_NUM_THREADS": "1",
            "OPENBLAS_NUM_THREADS": "1",
        },
    )
    if not results.is_file():
        sys.exit(f"{results} was not written")


if __name__ == "__main__":
    main()
