#!/usr/bin/env python3
"""The flow bench: dryad_ctrl through ORFS's stock flow (flow/run.sh) in $SIGNOFF_DIR, then the
routed design timed in OpenROAD's OpenSTA with each Liberty corner loaded alone (slow, fast),
flow/constraint.sdc (with its 5% derate early and late) and the flow's extracted SPEF. Prints

    setup_slack_ns = X      worst setup-type slack over both corners (setup, recovery,
                            clock gating, max delay)
    hold_slack_ns = Y       worst hold-type slack over both corners (hold, removal, gating)
    route_violations = N    detailed-route DRC entries (5_route_drc.rpt) + antenna
                            violations (check_antennas) + signal nets left unrouted

Exits non-zero when the flow, a session or a report fails, or when check_setup finds
anything unconstrained.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"
STAGE = pathlib.Path("ihp-sg13g2") / "dryad_ctrl" / "base"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TAG = "flow_bench"


class BenchError(Exception):
    pass


# --- parsers ---------------------------------------------------------------------------

def count_drc_report(text):
    """Entries of a detailed-route DRC report ('violation type:' blocks); an empty report
    is 0. Any line that is not part of such a block is an error."""
    count = 0
    expect_block = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
            expect_block = True
        elif expect_block and (stripped.startswith("srcs:") or stripped.startswith("bbox =")):
            pass
        else:
            raise BenchError(f"DRC report line {number} not understood: {line!r}")
    return count


def read_tagged(text, names):
    """Values of the lines 'flow_bench NAME VALUE' that a session printed, one of each
    name; the session must end with 'flow_bench end'."""
    lines = [line.split() for line in text.splitlines() if line.startswith(TAG + " ")]
    if not lines or lines[-1] != [TAG, "end"]:
        raise BenchError("the session did not reach its end")
    values = {}
    for fields in lines[:-1]:
        if len(fields) != 3 or fields[1] not in names:
            raise BenchError(f"unexpected session line: {' '.join(fields)!r}")
        if fields[1] in values:
            raise BenchError(f"{fields[1]} printed twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{fields[1]} is not a number: {fields[2]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise BenchError(f"{fields[1]} = {fields[2]}: no path was timed")
        values[fields[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the session printed no {', '.join(missing)}")
    return values


def route_violations(drc, route):
    """DRC entries + antenna nets + unrouted signal nets; a design that design_is_routed
    calls unrouted counts at least one unrouted net."""
    if route["routed"] not in (0, 1):
        raise BenchError(f"design_is_routed gave {route['routed']}")
    unrouted = int(route["unrouted_nets"])
    if route["routed"] == 0:
        unrouted = max(unrouted, 1)
    return drc + int(route["antenna_nets"]) + unrouted


def worst(corner_slacks, name):
    """Least value of NAME over the corners' results ({corner: {name: value}})."""
    if not corner_slacks:
        raise BenchError("no corner was timed")
    return min(values[name] for values in corner_slacks.values())


# --- sessions ----------------------------------------------------------------------------

STA_TCL = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
sta::with_output_to_variable unconstrained {{ check_setup -verbose }}
if {{ [string trim $unconstrained] ne "" }} {{
  puts "check_setup:\\n$unconstrained"
  puts "{tag} unconstrained 1"
}} else {{
  puts "{tag} unconstrained 0"
}}
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {{slew cap}}
report_checks -path_delay min -fields {{slew cap}}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "{tag} setup_slack [worst_slack -max]"
puts "{tag} hold_slack [worst_slack -min]"
puts "{tag} end"
"""

ROUTE_TCL = """\
read_db {odb}
puts "{tag} antenna_nets [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{ [$net getSigType] in {{POWER GROUND}} }} {{
    continue
  }}
  set terms [expr {{ [llength [$net getITerms]] + [llength [$net getBTerms]] }}]
  if {{ $terms >= 2 && [$net getWire] eq "NULL" }} {{
    puts "unrouted: [$net getName]"
    incr unrouted
  }}
}}
puts "{tag} unrouted_nets $unrouted"
puts "{tag} routed [design_is_routed -verbose]"
puts "{tag} end"
"""


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}")
    return pathlib.Path(log).read_text()


def openroad(folder, name, script):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(tcl)],
               folder / f"{name}.log", folder)


def need(path):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return path


def main(environ):
    if not environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    if not environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    folder = pathlib.Path(environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    run([str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log", ROOT)

    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    odb = need(results / "6_final.odb")
    spef = need(results / "6_final.spef")
    lib_dir = pathlib.Path(environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

    slacks = {}
    for corner, lib in CORNERS.items():
        text = openroad(folder, f"sta_{corner}", STA_TCL.format(
            lib=need(lib_dir / lib), odb=odb, sdc=need(SDC), spef=spef, tag=TAG))
        values = read_tagged(text, ["unconstrained", "setup_slack", "hold_slack"])
        if values["unconstrained"] != 0:
            raise BenchError(f"check_setup found unconstrained items at {corner}; see sta_{corner}.log")
        slacks[corner] = values
        print(f"{corner}: setup {values['setup_slack']:.4f} ns, hold {values['hold_slack']:.4f} ns",
              file=sys.stderr)

    route = read_tagged(openroad(folder, "route", ROUTE_TCL.format(odb=odb, tag=TAG)),
                        ["antenna_nets", "unrouted_nets", "routed"])
    drc = count_drc_report(need(reports / "5_route_drc.rpt").read_text())
    print(f"DRC {drc}, antenna nets {int(route['antenna_nets'])}, unrouted nets "
          f"{int(route['unrouted_nets'])}, routed {int(route['routed'])}", file=sys.stderr)

    print(f"setup_slack_ns = {worst(slacks, 'setup_slack'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold_slack'):.4f}")
    print(f"route_violations = {route_violations(drc, route)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ))
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
