import json
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = [ROOT / "rtl" / name for name in (
    "synchronizer.sv", "reset_sync.sv", "gray_counter.sv", "count_window.sv", "config_crossing.sv",
    "spread.sv", "mash.sv", "apb_registers.sv", "sequencer.sv", "thetaclk_logic.sv")]
TOP = "thetaclk_logic"
CASES = ["cold_start", "spread_profile", "ratio_write_while_locked", "loss_of_lock_and_relock",
         "slow_slip_loses_lock", "pvt_retry_reaches_target", "near_tie_takes_slower_band", "target_no_band_reaches",
         "feedback_stops_while_locked", "feedback_stops_during_search", "registers", "off_in_mid_transfer",
         "manual_codes", "lock_fail_after_searches"]


class HarnessError(RuntimeError):
    pass


def _runner():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise HarnessError("Icarus Verilog (iverilog, vvp) is not on the path")
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def run_cases(parameters_path, build_dir, cases=CASES):
    """Build the logic and run CASES around the model with PARAMETERS_PATH.

    Returns one record a case: name, checks, failed (the failed checks) and figures. A case
    that left no record, because the simulator stopped or the case never ran, comes back
    with a failed check that says so.
    """
    parameters_path = Path(parameters_path).resolve()
    if not parameters_path.is_file():
        raise HarnessError(f"no loop parameters at {parameters_path}")
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        raise HarnessError(f"no such cases: {unknown}")
    build_dir = Path(build_dir).resolve()
    results = build_dir / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)

    # cocotb hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The runner exits the process on a failed case when it sees pytest, and on a simulator
    # crash always, so both come back here as an error and the records decide.
    runner = _runner()
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"),
                     always=True, log_file=build_dir / "build.log")
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    testcase=list(cases), seed=1, log_file=build_dir / "cases.log",
                    results_xml=str(build_dir / "results.xml"),
                    extra_env={"THETACLK_LOOP_PARAMETERS": str(parameters_path),
                               "THETACLK_RESULTS": str(results), "COCOTB_ANSI_OUTPUT": "0"})
    except SystemExit as exc:
        raise HarnessError(f"the simulator stopped (exit {exc.code}), see {build_dir / 'cases.log'}") from exc
    except Exception as exc:
        raise HarnessError(f"the cocotb run failed: {exc}") from exc
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test

    records = []
    for name in cases:
        path = results / f"{name}.json"
        if path.exists():
            record = json.loads(path.read_text())
        else:
            record = {"name": name, "checks": 1, "failed": ["the case left no result"], "figures": {}}
        records.append(record)
    return records


def run_cold_start(parameters_path, build_dir):
    """Cold start through the logic around the model: locked, band, pvt, vctrl and lock_time_s.

    lock_time_s runs from the enable write, so it holds the 1.31 ms start-up wait. The record's
    failed list names any check of the case that failed.
    """
    record = run_cases(parameters_path, build_dir, ["cold_start"])[0]
    figures = record["figures"]
    return {
        "locked": int(figures.get("locked", 0)) if not record["failed"] else 0,
        "band": figures.get("band"),
        "pvt": figures.get("pvt"),
        "vctrl": figures.get("vctrl"),
        "lock_time_s": figures.get("lock_time_s"),
        "failed": record["failed"],
    }


def run_spread_search(parameters_path, build_dir):
    """Band search with spread on, which aims at the spread's centre: locked, band and pvt at lock.

    Locked is the search's own lock, whatever the spread's checks after it found. The record's
    failed list names any check of the case that failed.
    """
    record = run_cases(parameters_path, build_dir, ["spread_profile"])[0]
    figures = record["figures"]
    return {
        "locked": int(figures.get("search_locked", 0)),
        "band": figures.get("band"),
        "pvt": figures.get("pvt"),
        "failed": record["failed"],
    }


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4) or sys.argv[3:] not in ([], ["spread"]):
        sys.exit("usage: python3 benches/cocotb/harness.py PARAMETERS.json BUILD_DIR [spread]")
    search = run_spread_search if sys.argv[3:] else run_cold_start
    print(json.dumps(search(sys.argv[1], sys.argv[2]), indent=1))
