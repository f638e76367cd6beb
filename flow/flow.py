#!/usr/bin/env python3
"""Smira logic through the stock OpenROAD flow"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
THREADS = 2

# The platform has one set of extraction rules, so the slow corner raises its values by 11%
# and the fast corner lowers them as much
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

TIMING_TCL = """\
read_db {odb}
read_liberty {lib}

# Extract at the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {scale} -cc_factor {scale} -gndc_factor {scale}
write_spef {spef}
read_spef {spef}

# Read the constraints with the built tree, then the parasitics again for the port loads
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# Report paths and slack
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > {reports}/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > {reports}/hold.rpt
check_setup -verbose > {reports}/check_setup.rpt
puts "figure setup_slack [worst_slack -max]"
puts "figure hold_slack [worst_slack -min]"
puts "figure setup_tns [total_negative_slack -max]"
puts "figure hold_tns [total_negative_slack -min]"
{extra}
"""

LAYOUT_TCL = """\
# Check antennas on the final layout
check_antennas -report_file {reports}/antennas.rpt

# Count cells and area, fillers aside
set block [ord::get_db_block]
set dbu [[[$block getDb] getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] eq "CORE_SPACER"}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
set die [$block getDieArea]
puts "figure cells $cells"
puts "figure cell_area_um2 $area"
puts "figure die_width_um [expr {{double([$die dx]) / $dbu}}]"
puts "figure die_height_um [expr {{double([$die dy]) / $dbu}}]"
"""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def yaml_python():
    """A Python with PyYAML, which the flow's own scripts import"""
    candidates = [os.environ.get("PYTHON_EXE", ""), "/usr/bin/python3", shutil.which("python3") or ""]
    for candidate in candidates:
        if candidate and os.access(candidate, os.X_OK):
            probe = subprocess.run([candidate, "-c", "import yaml"], capture_output=True)
            if probe.returncode == 0:
                return candidate
    fail("no python3 with PyYAML for the flow's scripts")


def flow_environment(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "platforms" / "ihp-sg13g2" / "config.mk").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts with the ihp-sg13g2 platform")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is missing")
    if not Path("/opt/signoff/sdc.tcl").is_file():
        fail("/opt/signoff/sdc.tcl is missing, which the constraints source")

    # The flow's Python utilities run as python3 from PATH
    shim = work / "bin"
    shim.mkdir(parents=True, exist_ok=True)
    python = yaml_python()
    (shim / "python3").symlink_to(python)

    environment = dict(os.environ)
    environment["PATH"] = f"{shim}:{environment.get('PATH', '')}"
    environment["PYTHON_EXE"] = python
    environment["HOME"] = environment.get("HOME") or str(work)
    return Path(flow_home), environment


def run_steps(flow_home, environment, work):
    arguments = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                 f"NUM_CORES={THREADS}", f"OPENROAD_EXE={shutil.which('openroad')}",
                 f"YOSYS_EXE={shutil.which('yosys')}"]
    logs = work / "steps"
    logs.mkdir(exist_ok=True)
    for step in STEPS:
        started = time.time()
        log = logs / f"{step}.log"
        print(f"flow: {step} ...", flush=True)
        with open(log, "w") as output:
            result = subprocess.run(arguments + [step], stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, cwd=ROOT)
        print(f"flow: {step} took {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU so far",
              flush=True)
        if result.returncode != 0:
            print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:]), file=sys.stderr)
            fail(f"step {step} failed, see {log}")


def read_figures(text, names, where):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{where}: unparsed figure line '{line.strip()}'")
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{where}: no {', '.join(missing)} in the output")
    return figures


def run_openroad(script, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
                                stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        print(text[-4000:], file=sys.stderr)
        fail(f"openroad failed, see {log}")
    return text


def time_corners(results, flow_home, environment, work):
    platform = flow_home / "platforms" / "ihp-sg13g2"
    odb = results / "6_final.odb"
    if not odb.is_file():
        fail(f"{odb} is missing")
    figures = {}
    for corner, (lib, scale) in CORNERS.items():
        folder = work / "timing" / corner
        folder.mkdir(parents=True, exist_ok=True)
        extra = LAYOUT_TCL.format(reports=folder) if corner == "slow" else ""
        script = folder / "timing.tcl"
        script.write_text(TIMING_TCL.format(odb=odb, lib=platform / "lib" / lib, rules=platform / "rcx_patterns.rules",
                                            scale=scale, spef=folder / "6_final.spef", sdc=SDC, reports=folder,
                                            extra=extra))
        print(f"flow: timing at {corner} ...", flush=True)
        text = run_openroad(script, folder / "timing.log", environment)
        names = ["setup_slack", "hold_slack", "setup_tns", "hold_tns"]
        if corner == "slow":
            names += ["cells", "cell_area_um2", "die_width_um", "die_height_um"]
        found = read_figures(text, names, f"timing at {corner}")
        for name in names[:4]:
            if abs(found[name]) > 1000:
                fail(f"{name} at {corner} reads {found[name]}: no constrained path")

        # Unclocked or unconstrained ends would leave paths out of the slack
        issues = (folder / "check_setup.rpt").read_text(errors="replace").strip()
        if issues:
            print(issues, file=sys.stderr)
            fail(f"check_setup at {corner} reports unconstrained timing, see {folder / 'check_setup.rpt'}")

        # Read the antenna summary from the same OpenROAD run
        if corner == "slow":
            nets = re.findall(r"ANT-0002\].*?Found (\d+) net violations", text)
            pins = re.findall(r"ANT-0001\].*?Found (\d+) pin violations", text)
            if len(nets) != 1 or len(pins) != 1:
                fail(f"no antenna summary in {folder / 'timing.log'}")
            found["antenna_nets"] = int(nets[0])
            found["antenna_pins"] = int(pins[0])
        print(f"flow: {corner}: setup slack {found['setup_slack']:.3f} ns (TNS {found['setup_tns']:.3f}), "
              f"hold slack {found['hold_slack']:.3f} ns (TNS {found['hold_tns']:.3f}), "
              f"{cpu_seconds():.0f} s of CPU so far", flush=True)
        figures[corner] = found
    return figures


def route_violations(reports, logs):
    """Violations that the detailed router left, from its report and its log"""
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not report.is_file():
        fail(f"{report} is missing")
    if not log.is_file():
        fail(f"{log} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.M))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        fail(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        fail(f"the router's last count ({counts[-1]}) differs from its report ({listed} listed)")
    return listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/flow/run)")
    parser.add_argument("--time-only", action="store_true", help="time the layout of an earlier run again")
    options = parser.parse_args()
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    work = folder / "orfs"
    started = time.time()

    # Start from an empty work folder
    if options.time_only:
        if not work.is_dir():
            fail(f"{work} holds no earlier run")
        shutil.rmtree(work / "bin", ignore_errors=True)
        shutil.rmtree(work / "timing", ignore_errors=True)
    elif work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    flow_home, environment = flow_environment(work)
    print(f"flow: {CONFIG.relative_to(ROOT)} in {work}, {THREADS} threads", flush=True)

    # Run the stock flow
    if not options.time_only:
        run_steps(flow_home, environment, work)
    design = Path("ihp-sg13g2") / "smira_logic" / "base"
    results = work / "results" / design

    # Time the routed layout and check its antennas
    figures = time_corners(results, flow_home, environment, work)

    # Read the router's violations
    drc = route_violations(work / "reports" / design, work / "logs" / design)
    slow = figures["slow"]
    print(f"flow: {slow['cells']:.0f} cells, {slow['cell_area_um2']:.0f} um2 of cells on a "
          f"{slow['die_width_um']:.1f} x {slow['die_height_um']:.1f} um die")
    print(f"flow: {drc} routing violations, {slow['antenna_nets']} nets ({slow['antenna_pins']} pins) "
          "breaking the antenna rule")

    # Print the figures
    setup = min(figures[corner]["setup_slack"] for corner in CORNERS)
    hold = min(figures[corner]["hold_slack"] for corner in CORNERS)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + slow['antenna_nets']}")
    print(f"flow: {time.time() - started:.0f} s, {cpu_seconds():.1f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
