"""cal_flow: docent_cal through the stock OpenROAD flow on sky130hd (flow/run.sh).

The flow times the routed block at its own slow and fast corners, so signoff runs this bench
once. The amplifier's netlist ($SIGNOFF_NETLIST) is read for the pins that the block drives:
the trim, gain and fine buses of the routed block must be as wide as norton's trim pins and
gain_dec's gain and fine pins, or the bench fails.
"""
import os
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from docent.cal_flow import check_interface, read_drc, read_report  # noqa: E402
from docent.deck import need_env, record_cpu  # noqa: E402
from docent.errors import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    try:
        folder = Path(need_env("SIGNOFF_DIR"))
        netlist = Path(need_env("SIGNOFF_NETLIST"))
        if not netlist.is_file():
            raise MeasureError(f"{netlist}: no netlist of the cells")
        rtl = ROOT / "rtl" / "docent_cal.sv"

        run_dir = folder / "flow"
        flow = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(run_dir), str(rtl)], cwd=ROOT,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                start_new_session=True)
        try:
            stdout, stderr = flow.communicate(timeout=3900)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.communicate()
            raise MeasureError("flow/run.sh timed out after 3900 s") from None
        (folder / "cal_flow.log").write_text(stdout + stderr)
        if flow.returncode != 0:
            raise MeasureError(f"flow/run.sh exited {flow.returncode}: {stderr.strip()[-400:]}")

        figures = read_report(run_dir / "report.txt")
        read_drc(run_dir / "report.drc", figures["drc_errors"])
        buses = check_interface(figures["port_bits"], netlist.read_text())
    except (MeasureError, OSError) as error:
        sys.exit(f"cal_flow: {error}")

    print(f"period_ns = {figures['period_ns']:.3f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures['setup'][corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold'][corner]:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"drc_errors = {figures['drc_errors']}")
    print(f"trim_bits = {buses['trim_bits']}")
    print(f"fine_bits = {buses['fine_bits']}")
    print(f"flow_s = {figures['flow_seconds']}")
    record_cpu(folder)


if __name__ == "__main__":
    main()
